* Levels of the core's level shifters for the held logic pins, as starting values for the
* operating point. Needs .param ph_level, phr_level and range_level; PD is low.
.nodeset v(xcore.xshift_ph.in_b)={(1-ph_level)*vddd} v(xcore.xshift_ph.node_set)={(1-ph_level)*vdd}
.nodeset v(xcore.xshift_ph.node_reset)={ph_level*vdd} v(xcore.ph_h)={ph_level*vdd} v(xcore.ph_hb)={(1-ph_level)*vdd}
.nodeset v(xcore.xshift_phr.in_b)={(1-phr_level)*vddd} v(xcore.xshift_phr.node_set)={(1-phr_level)*vdd}
.nodeset v(xcore.xshift_phr.node_reset)={phr_level*vdd} v(xcore.phr_h)={phr_level*vdd} v(xcore.phr_hb)={(1-phr_level)*vdd}
.nodeset v(xcore.xshift_pd.in_b)={vddd} v(xcore.xshift_pd.node_set)={vdd} v(xcore.xshift_pd.node_reset)=0
.nodeset v(pd_h)=0 v(pd_hb)={vdd}
.nodeset v(xcore.xshift_range.in_b)={(1-range_level)*vddd} v(xcore.xshift_range.node_set)={(1-range_level)*vdd}
.nodeset v(xcore.xshift_range.node_reset)={range_level*vdd} v(range_h)={range_level*vdd} v(range_hb)={(1-range_level)*vdd}
