Yerzo residual offset, fast range
.param vin=0 clk_period=2u t_pd_fall=2.01u range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc
.include $ROOT/benches/include/clocked_solver.inc

* The null settles about 14 us after PD falls and READY rises near 20 us. The mean is taken over
* the 20 clock periods from 22 us.
.control
save out vref inn seq_phr
tran 10n 62u uic
meas tran out_raw avg v(out) from=5.0u to=5.9u
meas tran out_mean avg v(out) from=22u to=62u
meas tran ref_mean avg v(vref) from=22u to=62u
meas tran out_max max v(out) from=22u to=62u
meas tran out_min min v(out) from=22u to=62u
meas tran inn_max max v(inn) from=22u to=62u
meas tran inn_min min v(inn) from=22u to=62u
let vos = (out_mean - ref_mean) / 10 * 1e6
let vos_raw = (out_raw - ref_mean) / 10 * 1e6
let out_pp = (out_max - out_min) * 1e3
let inn_pp = (inn_max - inn_min) * 1e3
let t_last = time[length(time) - 1]
if t_last < 62u * 0.999
  echo "error: the transient stopped at $&t_last s, before 62u"
else
  echo "vos_uv = $&vos"
  echo "vos_raw_uv = $&vos_raw"
  echo "out_pp_mv = $&out_pp"
  echo "inn_pp_mv = $&inn_pp"
end
.endc
.end
