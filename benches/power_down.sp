Yerzo power-down current
.param vin=20m clk_period=2u t_pd_fall=1 range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc

* PD stays high and CLK keeps running at 500 kHz, so any path that toggles with the clock shows.
* The IREF pin's current is read apart as well.
.control
save vvdda#branch viref_pin#branch
tran 10n 24u uic
meas tran i_vdda avg vvdda#branch from=4u to=24u
meas tran i_iref avg viref_pin#branch from=4u to=24u
let idd = (-i_vdda + i_iref) * 1e6
let iref_na = i_iref * 1e9
let vdda_na = -i_vdda * 1e9
let t_last = time[length(time) - 1]
if t_last < 24u * 0.999
  echo "error: the transient stopped at $&t_last s, before 24u"
else
  echo "idd_ua = $&idd"
  echo "iref_pin_na = $&iref_na"
  echo "vdda_na = $&vdda_na"
end
.endc
.end
