* The cells of bench azloop_fast
* yerzo_core
.subckt yerzo_main_amp INP INN N1 VNR OUT VDDA VSS
XMinp X1 INP TAIL TAIL sg13_hv_pmos w=200u l=1u ng=10
XMinn MIR INN TAIL TAIL sg13_hv_pmos w=200u l=1u ng=10
XMn1 X1 N1 NTAIL NTAIL sg13_hv_pmos w=20u l=1u ng=2
XMnr MIR VNR NTAIL NTAIL sg13_hv_pmos w=20u l=1u ng=2
.ends yerzo_main_amp

.subckt yerzo_null_pair N2 VNR FOLDL FOLDR NTAIL
XMn2 FOLDR N2 NTAIL NTAIL sg13_hv_pmos w=26.4u l=2u ng=3
XMnr FOLDL VNR NTAIL NTAIL sg13_hv_pmos w=26.4u l=2u ng=3
.ends yerzo_null_pair

.subckt yerzo_null_amp AP AN N2 VNR AOUT VDDA VSS
XMinp FOLDL AP TAIL TAIL sg13_hv_pmos w=88u l=2u ng=10
XMinn FOLDR AN TAIL TAIL sg13_hv_pmos w=88u l=2u ng=10
Xpair N2 VNR FOLDL FOLDR NTAIL yerzo_null_pair
XMcasr AOUT VCN FOLDR VSS sg13_hv_nmos w=3u l=1u ng=2
.ends yerzo_null_amp

.subckt yerzo_switches INP INN AP AOUT N1 N2 VNR VDDA VSS
XMsa2_n AOUT A_T N2 VSS sg13_hv_nmos w=0.6u l=0.6u
XMsa2_dn N2 A_B N2 VSS sg13_hv_nmos w=0.3u l=0.6u
XMsb2_n AOUT B_T N1 VSS sg13_hv_nmos w=0.6u l=0.6u
XMsb2_dn N1 B_B N1 VSS sg13_hv_nmos w=0.3u l=0.6u
XCA N2 VSS cap_cmim w=82u l=82u
XCB N1 VSS cap_cmim w=82u l=82u
.ends yerzo_switches

.subckt yerzo_core INP INN OUT VNR VDDA VSS
Xmain INP INN N1 VNR OUT VDDA VSS yerzo_main_amp
Xnull AP INN N2 VNR AOUT VDDA VSS yerzo_null_amp
Xswitches INP INN AP AOUT N1 N2 VNR VDDA VSS yerzo_switches
.ends yerzo_core
