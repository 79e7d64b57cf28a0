.save v(vdda)
.save v(vddd)
.save v(xmacro.pd)
.save v(xmacro.pd_h)
.save v(xmacro.pd_hb)
.save v(xmacro.ph)
.save v(xmacro.phr)
.save v(xmacro.range)
.save v(xmacro.range_h)
.save v(xmacro.range_hb)
.save v(xmacro.xcore.ph_h)
.save v(xmacro.xcore.ph_hb)
.save v(xmacro.xcore.phr_h)
.save v(xmacro.xcore.phr_hb)
.save v(xmacro.xcore.xshift_pd_in_b)
.save v(xmacro.xcore.xshift_pd_mid_reset)
.save v(xmacro.xcore.xshift_pd_mid_set)
.save v(xmacro.xcore.xshift_pd_node_reset)
.save v(xmacro.xcore.xshift_pd_node_set)
.save v(xmacro.xcore.xshift_ph_in_b)
.save v(xmacro.xcore.xshift_ph_mid_reset)
.save v(xmacro.xcore.xshift_ph_mid_set)
.save v(xmacro.xcore.xshift_ph_node_reset)
.save v(xmacro.xcore.xshift_ph_node_set)
.save v(xmacro.xcore.xshift_phr_in_b)
.save v(xmacro.xcore.xshift_phr_mid_reset)
.save v(xmacro.xcore.xshift_phr_mid_set)
.save v(xmacro.xcore.xshift_phr_node_reset)
.save v(xmacro.xcore.xshift_phr_node_set)
.save v(xmacro.xcore.xshift_range_in_b)
.save v(xmacro.xcore.xshift_range_mid_reset)
.save v(xmacro.xcore.xshift_range_mid_set)
.save v(xmacro.xcore.xshift_range_node_reset)
.save v(xmacro.xcore.xshift_range_node_set)
