Yerzo device voltages through a wake-up, fast range
.param vin=20m clk_period=2u t_pd_fall=2.01u range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc

* SAVED NETS
* measure/stress.py writes this list from the cells, one .save for every net of an sg13_hv device.
.include $ROOT/build/stress/save_nets.inc

* The stimulus is that of wake_fast, from the supply ramp through PD falling to READY and past it.
.control
tran 5n 34u uic
write stress.raw
let t_last = time[length(time) - 1]
if t_last < 34u * 0.999
  echo "error: the transient stopped at $&t_last s, before 34u"
end
.endc
.end
