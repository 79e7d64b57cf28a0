Yerzo null switch gaps, recorded on a settled fast-range loop
.param vin=0 clk_period=2u t_pd_fall=2.01u range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc

* The circuit is offset_fast's. The record keeps 26 to 28 us at 2 ns steps, which holds the B to A
* change at 26 us and the A to B change at 27 us. A switch counts as open from its NMOS gate falling
* through half of VDDA until the other switch's NMOS gate rises through it, since with the null
* nodes near 1.2 V neither half conducts at that level.
.control
save v(vdda) v(xmacro.xcore.aout) v(xmacro.xcore.n1) v(xmacro.xcore.n2)
+ v(xmacro.xcore.xswitches.a_t) v(xmacro.xcore.xswitches.b_t)
tran 2n 28u 26u 2n uic
let t_last = 0
if length(time) > 1
  let t_last = time[length(time) - 1]
end
if t_last < 28u * 0.999
  echo "error: the transient stopped at $&t_last s, before 28u"
  quit 1
end

let vh = v(vdda)[0] / 2
* Measures keep about seven digits, so the held nodes are read less 1.2 V, in microvolts.
let aout = 1e3 * v(xmacro.xcore.aout)
let n1 = 1e6 * (v(xmacro.xcore.n1) - 1.2)
let n2 = 1e6 * (v(xmacro.xcore.n2) - 1.2)
let a_t = v(xmacro.xcore.xswitches.a_t)
let b_t = v(xmacro.xcore.xswitches.b_t)

* SWITCH EDGES
let t_b_open = -1
let t_a_close = -1
let t_a_open = -1
let t_b_close = -1
meas tran t_b_open when b_t=$&vh fall=1
meas tran t_a_close when a_t=$&vh rise=1
meas tran t_a_open when a_t=$&vh fall=1
meas tran t_b_close when b_t=$&vh rise=1
if t_b_open < 0 or t_a_close < t_b_open or t_a_open < t_a_close or t_b_close < t_a_open
  echo "error: the switch edges were not found in order"
  quit 1
end
let gap_ba_ns = 1e9 * (t_a_close - t_b_open)
let gap_ab_ns = 1e9 * (t_b_close - t_a_open)

* AOUT IN THE GAPS
meas tran aout_ba_open find aout at=$&t_b_open
meas tran aout_ba_max max aout from=$&t_b_open to=$&t_a_close
meas tran aout_ba_min min aout from=$&t_b_open to=$&t_a_close
meas tran aout_ab_open find aout at=$&t_a_open
meas tran aout_ab_max max aout from=$&t_a_open to=$&t_b_close
meas tran aout_ab_min min aout from=$&t_a_open to=$&t_b_close
let aout_gap_ba_mv = aout_ba_max - aout_ba_open
if aout_ba_open - aout_ba_min > aout_ba_max - aout_ba_open
  let aout_gap_ba_mv = aout_ba_min - aout_ba_open
end
let aout_gap_ab_mv = aout_ab_max - aout_ab_open
if aout_ab_open - aout_ab_min > aout_ab_max - aout_ab_open
  let aout_gap_ab_mv = aout_ab_min - aout_ab_open
end
let aout_open_ba_v = aout_ba_open / 1e3
let aout_open_ab_v = aout_ab_open / 1e3

* HELD NODES AT THE CLOSINGS
* The level before is read when the other output switch opens, so it includes whatever the gap and
* the dummies put on the node. The level after is read 4 ns past the closing, and the extreme over
* the next 400 ns shows what the loop does with the step.
let t_n2_after = t_a_close + 4n
let t_n2_end = t_a_close + 400n
let t_n1_after = t_b_close + 4n
let t_n1_end = t_b_close + 400n
meas tran n2_before find n2 at=$&t_b_open
meas tran n2_after find n2 at=$&t_n2_after
meas tran n2_max max n2 from=$&t_a_close to=$&t_n2_end
meas tran n2_min min n2 from=$&t_a_close to=$&t_n2_end
meas tran n1_before find n1 at=$&t_a_open
meas tran n1_after find n1 at=$&t_n1_after
meas tran n1_max max n1 from=$&t_b_close to=$&t_n1_end
meas tran n1_min min n1 from=$&t_b_close to=$&t_n1_end
let n2_step_uv = n2_after - n2_before
let n2_peak_uv = n2_max - n2_before
if n2_before - n2_min > n2_max - n2_before
  let n2_peak_uv = n2_min - n2_before
end
let n1_step_uv = n1_after - n1_before
let n1_peak_uv = n1_max - n1_before
if n1_before - n1_min > n1_max - n1_before
  let n1_peak_uv = n1_min - n1_before
end

echo "gap_ba_ns = $&gap_ba_ns"
echo "gap_ab_ns = $&gap_ab_ns"
echo "aout_open_ba_v = $&aout_open_ba_v"
echo "aout_gap_ba_mv = $&aout_gap_ba_mv"
echo "aout_open_ab_v = $&aout_open_ab_v"
echo "aout_gap_ab_mv = $&aout_gap_ab_mv"
echo "n2_step_uv = $&n2_step_uv"
echo "n2_peak_uv = $&n2_peak_uv"
echo "n1_step_uv = $&n1_step_uv"
echo "n1_peak_uv = $&n1_peak_uv"
.endc
.end
