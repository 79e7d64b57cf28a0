* Logic levels of yerzo_switches in phase B, as starting values for the operating point.
.nodeset v(xswitches.ph_b)={vdd} v(xswitches.phr_b)={vdd} v(xswitches.reset_on)=0 v(xswitches.r_b)={vdd} v(xswitches.r_t)=0
.nodeset v(xswitches.r_rc_in)=0 v(xswitches.r_rc)=0 v(xswitches.r_rc_b)={vdd} v(xswitches.reset_delay)=0 v(xswitches.hold_b)={vdd}
.nodeset v(xswitches.hold)=0 v(xswitches.phase_a)=0 v(xswitches.a_b)={vdd} v(xswitches.a_t)=0 v(xswitches.a_rc_in)=0
.nodeset v(xswitches.a_rc)=0 v(xswitches.a_rc_b)={vdd} v(xswitches.a_delay)=0 v(xswitches.phase_b)={vdd} v(xswitches.b_b)=0
.nodeset v(xswitches.b_t)={vdd} v(xswitches.b_rc_in)={vdd} v(xswitches.b_rc)={vdd} v(xswitches.b_rc_b)=0 v(xswitches.b_delay)={vdd}
