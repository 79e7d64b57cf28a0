* Logic levels of yerzo_switches in phase A, as starting values for the operating point.
.nodeset v(xswitches.ph_b)=0 v(xswitches.phr_b)={vdd} v(xswitches.reset_on)=0 v(xswitches.r_b)={vdd} v(xswitches.r_t)=0
.nodeset v(xswitches.r_rc_in)=0 v(xswitches.r_rc)=0 v(xswitches.r_rc_b)={vdd} v(xswitches.reset_delay)=0 v(xswitches.hold_b)={vdd}
.nodeset v(xswitches.hold)=0 v(xswitches.phase_a)={vdd} v(xswitches.a_b)=0 v(xswitches.a_t)={vdd} v(xswitches.a_rc_in)={vdd}
.nodeset v(xswitches.a_rc)={vdd} v(xswitches.a_rc_b)=0 v(xswitches.a_delay)={vdd} v(xswitches.phase_b)=0 v(xswitches.b_b)={vdd}
.nodeset v(xswitches.b_t)=0 v(xswitches.b_rc_in)=0 v(xswitches.b_rc)=0 v(xswitches.b_rc_b)={vdd} v(xswitches.b_delay)=0
