* CORE AND BIAS, PHASES FROZEN
* Needs .param ph_level, phr_level and range_level (0 or 1), VDDA and VDDD. The logic pins sit at
* VDDD levels and reach the switches and the bias through the core's own level shifters.
Vph ph 0 {ph_level*vddd}
Vphr phr 0 {phr_level*vddd}
Vpd pd 0 0
Vrange range 0 {range_level*vddd}

* A command bench gets the core alone in its netlist, so the bias block comes from its schematic;
* signoff replaces this copy in a plain deck.
.include $ROOT/cells/yerzo_bias.spice
Xbias iref range_h range_hb pd_h pd_hb vbp vbn vnr vdda 0 yerzo_bias

* WIRING, AS IN YERZO_ANALOG
XCw_vnr vnr 0 cparasitic c=40f
XCw_vbp vbp 0 cparasitic c=40f
XCw_vbn vbn 0 cparasitic c=30f
