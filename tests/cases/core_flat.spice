* yerzo_core, extracted by Magic
.subckt yerzo_bias IREF VBP VNR VDDA VSS
X0 VBP VBP VDDA VDDA sg13_hv_pmos w=10u l=2u
X1 VNR N1 VSS VSS sg13_hv_nmos w=8u l=2u
.ends yerzo_bias

.subckt yerzo_core INP INN OUT VNR VDDA VSS
X0 xmain_x1 N1 xmain_ntail xmain_ntail sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u
X1 xmain_mir VNR xmain_ntail xmain_ntail sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u
X2 xmain_x1
+ N1 xmain_ntail xmain_ntail sg13_hv_pmos
+ ad=1p pd=4u as=1p ps=4u
+ w=10u l=1u
X3 AOUT xswitches_b_t N1 VSS sg13_hv_nmos w=0.6u l=0.6u
X4 N1 xswitches_b_b N1 VSS sg13_hv_nmos w=0.3u l=0.6u
X5 xnull_foldr N2 xnull_ntail xnull_ntail sg13_hv_pmos w=26.4u l=2u
X6 AOUT xswitches_a_t N2 VSS sg13_hv_nmos w=0.6u l=0.6u
X7 AP INN xnull_tail xnull_tail sg13_hv_pmos w=88u l=2u
X8 N1 VSS cap_cmim w=82u l=82u
Cw0 N1 VSS 2.5e-15
Cw1 AOUT VSS 3.2e-15
Cw2 AOUT N1 1.5f
Cw3 N2 VSS 1.1e-15
Cw4 xswitches_a_t AOUT 4e-16
Cw5 OUT VSS 6e-14
.ends yerzo_core
