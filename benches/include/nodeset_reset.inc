* Logic levels of yerzo_switches in reset with PH low, as starting values for the operating point.
.nodeset v(xcore.xswitches.ph_b)={vdd} v(xcore.xswitches.phr_b)=0 v(xcore.xswitches.hold_b)=0
.nodeset v(xcore.xswitches.hold)={vdd} v(xcore.xswitches.phase_a)=0 v(xcore.xswitches.a_b)={vdd}
.nodeset v(xcore.xswitches.a_t)=0 v(xcore.xswitches.phase_b)=0 v(xcore.xswitches.b_b)={vdd}
.nodeset v(xcore.xswitches.b_t)=0 v(xcore.xswitches.reset_on)={vdd} v(xcore.xswitches.r_b)=0
.nodeset v(xcore.xswitches.r_t)={vdd}
