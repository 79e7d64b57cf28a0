Yerzo wake-up from power-down, fast range
.param vin=20m clk_period=2u t_pd_fall=2.01u range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc
.include $ROOT/benches/include/clocked_solver.inc

* PD falls 10 ns after a rising CLK edge, the latest that READY can come. measure/wake.py reads
* wake.txt for the settling and READY times, and takes the clock periods from its CLK column.
.control
save out vref ready pd clk seq_phr xmacro.xcore.n1 xmacro.xcore.n2 xmacro.vnr
tran 5n 34u uic
meas tran t_release when v(seq_phr)=0.6 fall=1
meas tran n1_at_release find v(xmacro.xcore.n1) at=$&t_release
meas tran n2_at_release find v(xmacro.xcore.n2) at=$&t_release
meas tran vnr_at_release find v(xmacro.vnr) at=$&t_release
let n1_mv = (n1_at_release - vnr_at_release) * 1e3
let n2_mv = (n2_at_release - vnr_at_release) * 1e3
let release_us = (t_release - 2.01u) * 1e6
let t_last = time[length(time) - 1]
if t_last < 34u * 0.999
  echo "error: the transient stopped at $&t_last s, before 34u"
else
  echo "n1_vnr_release_mv = $&n1_mv"
  echo "n2_vnr_release_mv = $&n2_mv"
  echo "t_release_us = $&release_us"
  * wrdata prints eleven digits by default, which at 24 us merged steps of under a femtosecond
  * into one time (wake_fast, ff_hot, sample 1), so the record takes sixteen.
  set numdgt=15
  wrdata wake.txt out vref ready pd clk
end
.endc
.end
