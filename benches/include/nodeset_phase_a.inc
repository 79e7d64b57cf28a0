* Logic levels of yerzo_switches in phase A, as starting values for the operating point.
.nodeset v(xcore.xswitches.ph_b)=0 v(xcore.xswitches.phr_b)={vdd} v(xcore.xswitches.hold_b)={vdd}
.nodeset v(xcore.xswitches.hold)=0 v(xcore.xswitches.phase_a)={vdd} v(xcore.xswitches.a_b)=0
.nodeset v(xcore.xswitches.a_t)={vdd} v(xcore.xswitches.phase_b)=0 v(xcore.xswitches.b_b)={vdd}
.nodeset v(xcore.xswitches.b_t)=0 v(xcore.xswitches.reset_on)=0 v(xcore.xswitches.r_b)={vdd}
.nodeset v(xcore.xswitches.r_t)=0
