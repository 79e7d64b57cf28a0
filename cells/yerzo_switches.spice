.subckt yerzo_switches PH_H PHR_H INP INN AP AOUT N1 N2 VNR VDDA VSS

* INPUT COMPLEMENTS
XMph_n PH_B PH_H VSS VSS sg13_hv_nmos w=1u l=0.6u        ; logic at VDDA, rated length for the full swing
XMph_p PH_B PH_H VDDA VDDA sg13_hv_pmos w=2u l=0.5u      ; rated length, twice the NMOS width
XMphr_n PHR_B PHR_H VSS VSS sg13_hv_nmos w=1u l=0.6u     ; as above
XMphr_p PHR_B PHR_H VDDA VDDA sg13_hv_pmos w=2u l=0.5u   ; as above

* HOLD WHILE RESET IS ON
* HOLD stays high from PHR_H rising until the reset switches have been open for one delay,
* so leaving reset has the same gap as a phase change.
XMhold_n1 HOLD_B PHR_H VSS VSS sg13_hv_nmos w=1u l=0.6u       ; NOR2, rated length
XMhold_n2 HOLD_B RESET_DELAY VSS VSS sg13_hv_nmos w=1u l=0.6u ; NOR2, rated length
XMhold_p1 HOLD_MID PHR_H VDDA VDDA sg13_hv_pmos w=4u l=0.5u   ; two in series, so twice the inverter PMOS
XMhold_p2 HOLD_B RESET_DELAY HOLD_MID VDDA sg13_hv_pmos w=4u l=0.5u ; as above
XMhold_inv_n HOLD HOLD_B VSS VSS sg13_hv_nmos w=1u l=0.6u     ; inverter, rated length
XMhold_inv_p HOLD HOLD_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u   ; inverter, rated length

* NON-OVERLAP NOR PAIR
* PHASE_A = NOR(PH_B, HOLD, B_DELAY) and PHASE_B = NOR(PH_H, HOLD, A_DELAY).
XMa_n1 PHASE_A PH_B VSS VSS sg13_hv_nmos w=1u l=0.6u          ; NOR3, rated length
XMa_n2 PHASE_A HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u          ; NOR3, rated length
XMa_n3 PHASE_A B_DELAY VSS VSS sg13_hv_nmos w=1u l=0.6u       ; NOR3, rated length
XMa_p1 A_MID1 PH_B VDDA VDDA sg13_hv_pmos w=6u l=0.5u         ; three in series, so three times the inverter PMOS
XMa_p2 A_MID2 HOLD A_MID1 VDDA sg13_hv_pmos w=6u l=0.5u       ; as above
XMa_p3 PHASE_A B_DELAY A_MID2 VDDA sg13_hv_pmos w=6u l=0.5u   ; as above
XMb_n1 PHASE_B PH_H VSS VSS sg13_hv_nmos w=1u l=0.6u          ; NOR3, rated length
XMb_n2 PHASE_B HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u          ; NOR3, rated length
XMb_n3 PHASE_B A_DELAY VSS VSS sg13_hv_nmos w=1u l=0.6u       ; NOR3, rated length
XMb_p1 B_MID1 PH_H VDDA VDDA sg13_hv_pmos w=6u l=0.5u         ; three in series, so three times the inverter PMOS
XMb_p2 B_MID2 HOLD B_MID1 VDDA sg13_hv_pmos w=6u l=0.5u       ; as above
XMb_p3 PHASE_B A_DELAY B_MID2 VDDA sg13_hv_pmos w=6u l=0.5u   ; as above

* RESET GATE
* RESET_ON = NOR(PHR_B, A_DELAY, B_DELAY).
XMr_n1 RESET_ON PHR_B VSS VSS sg13_hv_nmos w=1u l=0.6u         ; NOR3, rated length
XMr_n2 RESET_ON A_DELAY VSS VSS sg13_hv_nmos w=1u l=0.6u       ; NOR3, rated length
XMr_n3 RESET_ON B_DELAY VSS VSS sg13_hv_nmos w=1u l=0.6u       ; NOR3, rated length
XMr_p1 R_MID1 PHR_B VDDA VDDA sg13_hv_pmos w=6u l=0.5u         ; three in series, so three times the inverter PMOS
XMr_p2 R_MID2 A_DELAY R_MID1 VDDA sg13_hv_pmos w=6u l=0.5u     ; as above
XMr_p3 RESET_ON B_DELAY R_MID2 VDDA sg13_hv_pmos w=6u l=0.5u   ; as above

* SWITCH DRIVERS
XMa_drv1_n A_B PHASE_A VSS VSS sg13_hv_nmos w=1u l=0.6u       ; rated length
XMa_drv1_p A_B PHASE_A VDDA VDDA sg13_hv_pmos w=2u l=0.5u     ; rated length
XMa_drv2_n A_T A_B VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMa_drv2_p A_T A_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length
XMb_drv1_n B_B PHASE_B VSS VSS sg13_hv_nmos w=1u l=0.6u       ; rated length
XMb_drv1_p B_B PHASE_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u     ; rated length
XMb_drv2_n B_T B_B VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMb_drv2_p B_T B_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length
XMr_drv1_n R_B RESET_ON VSS VSS sg13_hv_nmos w=1u l=0.6u      ; rated length
XMr_drv1_p R_B RESET_ON VDDA VDDA sg13_hv_pmos w=2u l=0.5u    ; rated length
XMr_drv2_n R_T R_B VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMr_drv2_p R_T R_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length

* DELAY LINES
* Each line is an inverter, an rppd and cap_cmim RC of 30 ns, and two inverters. The RC sets
* most of the gap, so it tracks the passives rather than the MOS corner.
XMad_in_n A_RC_IN A_B VSS VSS sg13_hv_nmos w=1u l=0.6u        ; rated length
XMad_in_p A_RC_IN A_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u      ; rated length
XRad A_RC_IN A_RC VSS rppd w=0.5u l=231u                      ; 120 kohm, narrow to keep it short
XCad A_RC VSS cap_cmim w=12.9u l=12.9u                        ; 0.25 pF, RC 30 ns
XMad_out1_n A_RC_B A_RC VSS VSS sg13_hv_nmos w=0.5u l=4u      ; long, limits the crowbar current on the slow RC edge
XMad_out1_p A_RC_B A_RC VDDA VDDA sg13_hv_pmos w=1u l=4u    ; long, limits the crowbar current on the slow RC edge
XMad_out2_n A_DELAY A_RC_B VSS VSS sg13_hv_nmos w=1u l=0.6u   ; rated length
XMad_out2_p A_DELAY A_RC_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; rated length
XMbd_in_n B_RC_IN B_B VSS VSS sg13_hv_nmos w=1u l=0.6u        ; rated length
XMbd_in_p B_RC_IN B_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u      ; rated length
XRbd B_RC_IN B_RC VSS rppd w=0.5u l=231u                      ; 120 kohm, narrow to keep it short
XCbd B_RC VSS cap_cmim w=12.9u l=12.9u                        ; 0.25 pF, RC 30 ns
XMbd_out1_n B_RC_B B_RC VSS VSS sg13_hv_nmos w=0.5u l=4u      ; long, limits the crowbar current on the slow RC edge
XMbd_out1_p B_RC_B B_RC VDDA VDDA sg13_hv_pmos w=1u l=4u    ; long, limits the crowbar current on the slow RC edge
XMbd_out2_n B_DELAY B_RC_B VSS VSS sg13_hv_nmos w=1u l=0.6u   ; rated length
XMbd_out2_p B_DELAY B_RC_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; rated length
XMrd_in_n R_RC_IN R_B VSS VSS sg13_hv_nmos w=1u l=0.6u        ; rated length
XMrd_in_p R_RC_IN R_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u      ; rated length
XRrd R_RC_IN R_RC VSS rppd w=0.5u l=231u                      ; 120 kohm, narrow to keep it short
XCrd R_RC VSS cap_cmim w=12.9u l=12.9u                        ; 0.25 pF, RC 30 ns
XMrd_out1_n R_RC_B R_RC VSS VSS sg13_hv_nmos w=0.5u l=4u      ; long, limits the crowbar current on the slow RC edge
XMrd_out1_p R_RC_B R_RC VDDA VDDA sg13_hv_pmos w=1u l=4u    ; long, limits the crowbar current on the slow RC edge
XMrd_out2_n RESET_DELAY R_RC_B VSS VSS sg13_hv_nmos w=1u l=0.6u   ; rated length
XMrd_out2_p RESET_DELAY R_RC_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; rated length

* SA1 AND SB1, DUMMIES ON AP
XMsa1_n INN A_T AP VSS sg13_hv_nmos w=1u l=0.6u            ; still on with a 1.5 V input at VDDA 3.0 V
XMsa1_p INN A_B AP VDDA sg13_hv_pmos w=2u l=0.5u           ; carries the upper half of the input range
XMsa1_dn AP A_B AP VSS sg13_hv_nmos w=0.5u l=0.6u          ; half-size dummy
XMsa1_dp AP A_T AP VDDA sg13_hv_pmos w=1u l=0.5u           ; half-size dummy
XMsb1_n INP B_T AP VSS sg13_hv_nmos w=1u l=0.6u            ; same as SA1
XMsb1_p INP B_B AP VDDA sg13_hv_pmos w=2u l=0.5u           ; same as SA1
XMsb1_dn AP B_B AP VSS sg13_hv_nmos w=0.5u l=0.6u          ; half-size dummy
XMsb1_dp AP B_T AP VDDA sg13_hv_pmos w=1u l=0.5u           ; half-size dummy

* SA2 AND SB2, DUMMIES ON N2 AND N1
* Kept near minimum because their drains load AOUT, which must stay below 0.2% of CB.
XMsa2_n AOUT A_T N2 VSS sg13_hv_nmos w=0.6u l=0.6u         ; near minimum, 10 pF through a few kohm settles in 1 us
XMsa2_p AOUT A_B N2 VDDA sg13_hv_pmos w=1.8u l=0.5u        ; three times the NMOS, so its hole charge at 1.2 V cancels the NMOS electron charge
XMsa2_dn N2 A_B N2 VSS sg13_hv_nmos w=0.3u l=0.6u          ; half-size dummy
XMsa2_dp N2 A_T N2 VDDA sg13_hv_pmos w=0.9u l=0.5u         ; half-size dummy
XMsb2_n AOUT B_T N1 VSS sg13_hv_nmos w=0.6u l=0.6u         ; same as SA2
XMsb2_p AOUT B_B N1 VDDA sg13_hv_pmos w=1.8u l=0.5u        ; same as SA2
XMsb2_dn N1 B_B N1 VSS sg13_hv_nmos w=0.3u l=0.6u          ; half-size dummy
XMsb2_dp N1 B_T N1 VDDA sg13_hv_pmos w=0.9u l=0.5u         ; half-size dummy

* SRA AND SRB, DUMMIES ON N2 AND N1
XMsra_n VNR R_T N2 VSS sg13_hv_nmos w=2u l=0.6u            ; charges 10 pF from 0 V with margin inside 1 us
XMsra_p VNR R_B N2 VDDA sg13_hv_pmos w=2u l=0.5u           ; balances the NMOS overlap charge
XMsra_dn N2 R_B N2 VSS sg13_hv_nmos w=1u l=0.6u            ; half-size dummy
XMsra_dp N2 R_T N2 VDDA sg13_hv_pmos w=1u l=0.5u           ; half-size dummy
XMsrb_n VNR R_T N1 VSS sg13_hv_nmos w=2u l=0.6u            ; same as SRA
XMsrb_p VNR R_B N1 VDDA sg13_hv_pmos w=2u l=0.5u           ; same as SRA
XMsrb_dn N1 R_B N1 VSS sg13_hv_nmos w=1u l=0.6u            ; half-size dummy
XMsrb_dp N1 R_T N1 VDDA sg13_hv_pmos w=1u l=0.5u           ; half-size dummy

* HOLD CAPACITORS
XCA N2 VSS cap_cmim w=82u l=82u                            ; 10.1 pF, sets the CA injection and leakage terms
XCB N1 VSS cap_cmim w=82u l=82u                            ; 10.1 pF, sets the CB injection and leakage terms
.ends yerzo_switches
