* coupling of a few logic lines to the analog nets, values chosen for the test
.subckt yerzo_core INP INN OUT PH VDDA VSS
X0 xmain_tail INP xmain_x1 VDDA sg13_hv_pmos w=20u l=1u
X1 xmain_tail INN xmain_mir VDDA sg13_hv_pmos w=20u l=1u
X2 ph_h PH VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 n1 xswitches_b_t aout VSS sg13_hv_nmos w=0.6u l=0.6u
X4 n2 xswitches_a_t aout VSS sg13_hv_nmos w=0.6u l=0.6u
X5 INP xswitches_sb1_t ap VSS sg13_hv_nmos w=1u l=0.6u
X6 OUT xmain_x1 VSS VSS sg13_hv_nmos w=5u l=1u
Cw0 INP ph_h 1.2e-15
Cw1 ph_h INP 2.3f
Cw2 INN ph_h 0.25e-15
Cw3 ph_h VSS 4e-15
Cw4 0 ph_h 1e-15
Cw5 INN xswitches_a_t 0.4e-15
Cw6 xswitches_a_t INN 0.4e-15
Cw7 xswitches_a_t n2 1.5e-15
Cw8 xswitches_b_t
+ n1 700a
Cw9 xswitches_sb1_t ap 2e-15 ; the switch's own gate beside its source
Cw10 xshift_ph_node_set xmain_x1 0.05e-15
Cw11 PH OUT 0.1e-15
Cw12 xmain_tail INP 30e-15
Cw13 INN INP 38e-15
Cw14 xswitches_sb1_t VSS 3e-15
.ends yerzo_core
