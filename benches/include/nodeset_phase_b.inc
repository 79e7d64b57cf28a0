* Logic levels of yerzo_switches in phase B, as starting values for the operating point.
.nodeset v(xcore.xswitches.ph_b)={vdd} v(xcore.xswitches.phr_b)={vdd} v(xcore.xswitches.hold_b)={vdd}
.nodeset v(xcore.xswitches.hold)=0 v(xcore.xswitches.phase_a)=0 v(xcore.xswitches.a_b)={vdd}
.nodeset v(xcore.xswitches.a_t)=0 v(xcore.xswitches.phase_b)={vdd} v(xcore.xswitches.b_b)=0
.nodeset v(xcore.xswitches.b_t)={vdd} v(xcore.xswitches.reset_on)=0 v(xcore.xswitches.r_b)={vdd}
.nodeset v(xcore.xswitches.r_t)=0
