* CORE FROM ITS LEAF BLOCKS, PHASES FROZEN
* Wired as yerzo_core, with the level shifters' outputs held by the bench (needs .param ph_level
* and range_level, 0 or 1). Each null node is split into a switch side (n1_sw, n2_sw) and an
* amplifier side (n1_amp, n2_amp), which the bench joins or breaks.
Vph_h ph_h 0 {ph_level*vdd}
Vphr_h phr_h 0 0
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}
Vrange_h range_h 0 {range_level*vdd}
Vrange_hb range_hb 0 {(1-range_level)*vdd}

Xbias iref range_h range_hb pd_h pd_hb vbp vbn vnr vdda 0 yerzo_bias
Xmain inp inn n1_amp vnr out vbp pd_h pd_hb vdda 0 yerzo_main_amp
Xnull ap inn n2_amp vnr aout vbp vbn pd_h pd_hb vdda 0 yerzo_null_amp
Xswitches ph_h phr_h inp inn ap aout n1_sw n2_sw vnr vdda 0 yerzo_switches

* WIRING, AS IN YERZO_CORE AND YERZO_ANALOG
XCw_inp inp 0 cparasitic c=30f
XCw_inn inn 0 cparasitic c=40f
XCw_n1 n1_sw 0 cparasitic c=25f
XCw_n2 n2_sw 0 cparasitic c=15f
XCw_aout aout 0 cparasitic c=4f
XCw_out out 0 cparasitic c=60f
XCw_vnr vnr 0 cparasitic c=40f
XCw_vbp vbp 0 cparasitic c=40f
XCw_vbn vbn 0 cparasitic c=30f
