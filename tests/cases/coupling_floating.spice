* a floating piece of metal between a clocked gate and INP, values chosen for the test
.subckt yerzo_core INP INN OUT VSS
X0 xmain_tail INP xmain_x1 VSS sg13_hv_pmos w=20u l=1u
X1 xmain_tail INN xmain_mir VSS sg13_hv_pmos w=20u l=1u
X2 OUT xmain_x1 VSS VSS sg13_hv_nmos w=5u l=1u
X3 INP xswitches_sb1_t ap VSS sg13_hv_nmos w=1u l=0.6u
X4 n1 xswitches_b_t n2 VSS sg13_hv_nmos w=0.6u l=0.6u
Cw0 INP net_107_025_97_85_m3 13.6e-15
Cw1 net_107_025_97_85_m3 xswitches_sb1_t 2e-15
Cw2 VSS net_107_025_97_85_m3 5e-15
Cw3 xswitches_sb1_t INP 0.3e-15
Rfloat0 net_107_025_97_85_m3 0 1e15
.ends yerzo_core
