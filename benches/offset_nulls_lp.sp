Yerzo residual offset and both raw offsets from the null nodes, low-power range
.param vin=0 clk_period=10u t_pd_fall=10.01u range_level=0 wake3=0 wake2=1 wake1=0 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice

* SUPPLIES
* As supplies_ramp.inc, with VREF at vref_level so that the common mode can move.
Vvdda vdda 0 PWL(0 0 0.5u {vdd})
Vvddd vddd 0 PWL(0 0 0.5u {vddd})
Vvdda_bench vdda_bench 0 PWL(0 0 0.5u {vdd})
Vref vref 0 PWL(0 0 0.5u {vref_level})

.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc
.include $ROOT/benches/include/clocked_solver.inc

* The drawn core's devices carry no names to probe, so the null ratios are the block benches'
* figures at tt (main_amp_ac and null_amp_ac), within about 1% on a mismatch sample.
* The stimulus and windows are those of offset_lp. Each raw offset is the null node's mean less
* VNR over the window, times the null ratio. N2 sits on A2's AN side, so
* A2's offset, referred to AP, is plus alpha2 times it. N1 sits on A1's INP side, so A1's offset is
* the residual less alpha1 times it, which checks the route against vos_raw_uv.
.control
save out vref seq_phr xmacro.xcore.n1 xmacro.xcore.n2 xmacro.vnr
tran 20n 300u uic
meas tran out_raw avg v(out) from=25u to=29.5u
meas tran out_mean avg v(out) from=100u to=300u
meas tran ref_mean avg v(vref) from=100u to=300u
meas tran n1_mean avg v(xmacro.xcore.n1) from=100u to=300u
meas tran n2_mean avg v(xmacro.xcore.n2) from=100u to=300u
meas tran vnr_mean avg v(xmacro.vnr) from=100u to=300u
let vos = (out_mean - ref_mean) / 10 * 1e6
let vos_raw = (out_raw - ref_mean) / 10 * 1e6
let alpha1 = 0.100
let alpha2 = 0.299
let n1_vnr = (n1_mean - vnr_mean) * 1e3
let n2_vnr = (n2_mean - vnr_mean) * 1e3
let vos1_null = vos - alpha1 * n1_vnr * 1e3
let vos2_raw = alpha2 * n2_vnr * 1e3
let t_last = time[length(time) - 1]
if t_last < 300u * 0.999
  echo "error: the transient stopped at $&t_last s, before 300u"
else
  echo "vos_uv = $&vos"
  echo "vos_raw_uv = $&vos_raw"
  echo "vos1_null_uv = $&vos1_null"
  echo "vos2_raw_uv = $&vos2_raw"
  echo "n1_vnr_mv = $&n1_vnr"
  echo "n2_vnr_mv = $&n2_vnr"
  echo "alpha1 = $&alpha1"
  echo "alpha2 = $&alpha2"
  echo "vref_v = $&ref_mean"
end
.endc
.end
