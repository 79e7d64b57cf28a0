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
* A nodeset lasts only for the first iterations, and the cross-coupled keepers make each shifter a
* full latch, which gmin stepping then flipped or left undecided; the operating point found the bias
* off or none at all. 10 kohm to each node's own level holds it through the stepping and carries
* no current once the node has settled there.
Ehold_ph_high hold_ph_high 0 vdda 0 {1-ph_level}
Ehold_ph_low hold_ph_low 0 vdda 0 {ph_level}
Rhold_ph_set xcore.xshift_ph.node_set hold_ph_high 10k
Rhold_ph_reset xcore.xshift_ph.node_reset hold_ph_low 10k
Ehold_phr_high hold_phr_high 0 vdda 0 {1-phr_level}
Ehold_phr_low hold_phr_low 0 vdda 0 {phr_level}
Rhold_phr_set xcore.xshift_phr.node_set hold_phr_high 10k
Rhold_phr_reset xcore.xshift_phr.node_reset hold_phr_low 10k
Rhold_pd_set xcore.xshift_pd.node_set vdda 10k
Rhold_pd_reset xcore.xshift_pd.node_reset 0 10k
Ehold_range_high hold_range_high 0 vdda 0 {1-range_level}
Ehold_range_low hold_range_low 0 vdda 0 {range_level}
Rhold_range_set xcore.xshift_range.node_set hold_range_high 10k
Rhold_range_reset xcore.xshift_range.node_reset hold_range_low 10k
