Yerzo supply current, low-power range
.param vin=20m clk_period=10u t_pd_fall=10.01u range_level=0 wake3=0 wake2=1 wake1=0 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc
.include $ROOT/benches/include/clocked_solver.inc

* VDDA current plus the IREF pin's, which the product draws from VDDA too, averaged over the 20
* clock periods after READY. The load and feedback currents come from the output stage and count.
.control
save vvdda#branch viref_pin#branch ready
tran 20n 300u uic
meas tran t_ready when v(ready)=0.6 rise=1
meas tran i_vdda avg vvdda#branch from=100u to=300u
meas tran i_iref avg viref_pin#branch from=100u to=300u
let idd = (-i_vdda + i_iref) * 1e3
let iref_ua = i_iref * 1e6
let t_last = time[length(time) - 1]
if t_last < 300u * 0.999
  echo "error: the transient stopped at $&t_last s, before 300u"
else
  echo "idd_ma = $&idd"
  echo "iref_ua = $&iref_ua"
end
.endc
.end
