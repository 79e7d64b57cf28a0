Yerzo output ripple record, fast range
.param vin=0 clk_period=2u t_pd_fall=2.01u range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc
.include $ROOT/benches/include/clocked_solver.inc

* offset_fast's circuit and window: the 20 clock periods from 22 us. ripple.txt holds OUT less
* VREF from the last step at or before 22 us to the first at or after 62 us, on ngspice's own
* steps, and design/runs/ripple_record.py resamples it.
.control
save out vref
tran 10n 62u uic
meas tran out_mean avg v(out) from=22u to=62u
meas tran ref_mean avg v(vref) from=22u to=62u
let vos = (out_mean - ref_mean) / 10 * 1e6
let t_last = time[length(time) - 1]
if t_last < 62u * 0.999
  echo "error: the transient stopped at $&t_last s, before 62u"
else
  echo "vos_uv = $&vos"
  echo "ripple_from_us = 22"
  echo "ripple_to_us = 62"
  echo "clock_period_us = 2"

  * WINDOW
  * A slice loses its scale, so the slices go to a plot of their own with the time as its scale.
  let out_ref = v(out) - v(vref)
  let first = floor(mean(time le 22u) * length(time) + 0.5) - 1
  let last = length(time) - floor(mean(time ge 62u) * length(time) + 0.5)
  if last > length(time) - 1
    let last = length(time) - 1
  end
  let window_time = time[first, last]
  let window_out = out_ref[first, last]
  set record_plot = $curplot
  setplot new
  let time = {$record_plot}.window_time
  let out_ref = {$record_plot}.window_out
  setscale time
  * wrdata prints eleven digits by default, which at 24 us merged steps of under a femtosecond
  * into one time (wake_fast, ff_hot, sample 1), so the record takes sixteen.
  set numdgt=15
  wrdata ripple.txt out_ref
end
.endc
.end
