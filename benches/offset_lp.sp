Yerzo residual offset, low-power range
.param vin=0 clk_period=10u t_pd_fall=10.01u range_level=0 wake3=0 wake2=1 wake1=0 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc
.include $ROOT/benches/include/clocked_solver.inc

* The null settles about 60 us after PD falls and READY rises near 80 us. The mean is taken over
* the 20 clock periods from 100 us.
.control
save out vref inn seq_phr
tran 20n 300u uic
meas tran out_raw avg v(out) from=25u to=29.5u
meas tran out_mean avg v(out) from=100u to=300u
meas tran ref_mean avg v(vref) from=100u to=300u
meas tran out_max max v(out) from=100u to=300u
meas tran out_min min v(out) from=100u to=300u
meas tran inn_max max v(inn) from=100u to=300u
meas tran inn_min min v(inn) from=100u to=300u
let vos = (out_mean - ref_mean) / 10 * 1e6
let vos_raw = (out_raw - ref_mean) / 10 * 1e6
let out_pp = (out_max - out_min) * 1e3
let inn_pp = (inn_max - inn_min) * 1e3
let t_last = time[length(time) - 1]
if t_last < 300u * 0.999
  echo "error: the transient stopped at $&t_last s, before 300u"
else
  echo "vos_uv = $&vos"
  echo "vos_raw_uv = $&vos_raw"
  echo "out_pp_mv = $&out_pp"
  echo "inn_pp_mv = $&inn_pp"
end
.endc
.end
