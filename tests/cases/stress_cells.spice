.subckt pair_leaf IN OUT VDDA VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6u   ; inverter
XMp OUT IN VDDA VDDA sg13_hv_pmos
+ w=2u l=0.5u ng=2
XRload OUT VSS rppd w=1u l=10u
.ends pair_leaf

.subckt pair_top A Y VDDA VSS
Xfirst A MID VDDA VSS pair_leaf
Xsecond MID Y VDDA VSS pair_leaf
XMcap MID VSS VSS VSS sg13_hv_nmos w=4u l=4u
XCw MID VSS cparasitic c=10f
.ends pair_top
