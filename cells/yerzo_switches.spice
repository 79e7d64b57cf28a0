.subckt yerzo_switches PH_H PHR_H INP INN AP AOUT N1 N2 VNR VDDA VSS

* INPUT COMPLEMENTS
XMph_n PH_B PH_H VSS VSS sg13_hv_nmos w=1u l=0.6u        ; logic at VDDA, rated length for the full swing
XMph_p PH_B PH_H VDDA VDDA sg13_hv_pmos w=2u l=0.5u      ; rated length, twice the NMOS width
XMphr_n PHR_B PHR_H VSS VSS sg13_hv_nmos w=1u l=0.6u     ; as above
XMphr_p PHR_B PHR_H VDDA VDDA sg13_hv_pmos w=2u l=0.5u   ; as above

* HOLD WHILE RESET IS ON
* HOLD rises with PHR_H and falls only once R_T is low, which follows R_B high, so both halves of
* SRA and SRB are off before either phase can start.
XMhold_n1 HOLD_B PHR_H VSS VSS sg13_hv_nmos w=1u l=0.6u       ; NOR2, rated length
XMhold_n2 HOLD_B R_T VSS VSS sg13_hv_nmos w=1u l=0.6u         ; NOR2, rated length
XMhold_p1 HOLD_MID PHR_H VDDA VDDA sg13_hv_pmos w=4u l=0.5u   ; two in series, so twice the inverter PMOS
XMhold_p2 HOLD_B R_T HOLD_MID VDDA sg13_hv_pmos w=4u l=0.5u   ; as above
XMhold_inv_n HOLD HOLD_B VSS VSS sg13_hv_nmos w=1u l=0.6u     ; inverter, rated length
XMhold_inv_p HOLD HOLD_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u   ; inverter, rated length

* OUTPUT PHASES
* PHASE_A = NOR(PH_B, HOLD, B_T) and PHASE_B = NOR(PH_H, HOLD, A_T). The feedback comes from the
* output switches' own NMOS gates, which fall after their PMOS gates rise, so the gap between SA2
* and SB2 is the gate delays alone at every corner.
XMa_n1 PHASE_A PH_B VSS VSS sg13_hv_nmos w=1u l=0.6u          ; NOR3, rated length
XMa_n2 PHASE_A HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u          ; NOR3, rated length
XMa_n3 PHASE_A B_T VSS VSS sg13_hv_nmos w=1u l=0.6u           ; NOR3, rated length
XMa_p1 A_MID1 PH_B VDDA VDDA sg13_hv_pmos w=6u l=0.5u         ; three in series, so three times the inverter PMOS
XMa_p2 A_MID2 HOLD A_MID1 VDDA sg13_hv_pmos w=6u l=0.5u       ; as above
XMa_p3 PHASE_A B_T A_MID2 VDDA sg13_hv_pmos w=6u l=0.5u       ; as above
XMb_n1 PHASE_B PH_H VSS VSS sg13_hv_nmos w=1u l=0.6u          ; NOR3, rated length
XMb_n2 PHASE_B HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u          ; NOR3, rated length
XMb_n3 PHASE_B A_T VSS VSS sg13_hv_nmos w=1u l=0.6u           ; NOR3, rated length
XMb_p1 B_MID1 PH_H VDDA VDDA sg13_hv_pmos w=6u l=0.5u         ; three in series, so three times the inverter PMOS
XMb_p2 B_MID2 HOLD B_MID1 VDDA sg13_hv_pmos w=6u l=0.5u       ; as above
XMb_p3 PHASE_B A_T B_MID2 VDDA sg13_hv_pmos w=6u l=0.5u       ; as above

* RESET GATE
* RESET_ON = NOR(PHR_B, A_T, B_T).
XMr_n1 RESET_ON PHR_B VSS VSS sg13_hv_nmos w=1u l=0.6u         ; NOR3, rated length
XMr_n2 RESET_ON A_T VSS VSS sg13_hv_nmos w=1u l=0.6u           ; NOR3, rated length
XMr_n3 RESET_ON B_T VSS VSS sg13_hv_nmos w=1u l=0.6u           ; NOR3, rated length
XMr_p1 R_MID1 PHR_B VDDA VDDA sg13_hv_pmos w=6u l=0.5u         ; three in series, so three times the inverter PMOS
XMr_p2 R_MID2 A_T R_MID1 VDDA sg13_hv_pmos w=6u l=0.5u         ; as above
XMr_p3 RESET_ON B_T R_MID2 VDDA sg13_hv_pmos w=6u l=0.5u       ; as above

* OUTPUT SWITCH DRIVERS
* Each NMOS dummy takes a third inverter (A_D, B_D, R_D), so it turns on only after its main NMOS
* has turned off. Each PMOS dummy takes the _T signal, which already follows its main PMOS gate.
XMa_drv1_n A_B PHASE_A VSS VSS sg13_hv_nmos w=1u l=0.6u       ; rated length
XMa_drv1_p A_B PHASE_A VDDA VDDA sg13_hv_pmos w=2u l=0.5u     ; rated length
XMa_drv2_n A_T A_B VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMa_drv2_p A_T A_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length
XMa_drv3_n A_D A_T VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMa_drv3_p A_D A_T VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length
XMb_drv1_n B_B PHASE_B VSS VSS sg13_hv_nmos w=1u l=0.6u       ; rated length
XMb_drv1_p B_B PHASE_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u     ; rated length
XMb_drv2_n B_T B_B VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMb_drv2_p B_T B_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length
XMb_drv3_n B_D B_T VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMb_drv3_p B_D B_T VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length
XMr_drv1_n R_B RESET_ON VSS VSS sg13_hv_nmos w=1u l=0.6u      ; rated length
XMr_drv1_p R_B RESET_ON VDDA VDDA sg13_hv_pmos w=2u l=0.5u    ; rated length
XMr_drv2_n R_T R_B VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMr_drv2_p R_T R_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length
XMr_drv3_n R_D R_T VSS VSS sg13_hv_nmos w=1u l=0.6u           ; rated length
XMr_drv3_p R_D R_T VDDA VDDA sg13_hv_pmos w=2u l=0.5u         ; rated length

* INPUT SWITCH LATCHES
* SA1 and SB1 change only while an output switch is closed, so A2 never integrates a step on AP
* open-loop. INPUT_A is set once SA2 is closed (A_T high) and SB1 is wholly off (SB1_D high), and
* cleared once SB2 is closed (B_T high) or reset is on, and INPUT_B is the mirror image. Leaving
* reset, neither latch can set before its own output switch has closed.
XMina_n1 INPUT_A B_T VSS VSS sg13_hv_nmos w=1u l=0.6u         ; NOR3, rated length
XMina_n2 INPUT_A HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u        ; NOR3, rated length
XMina_n3 INPUT_A WAIT_A VSS VSS sg13_hv_nmos w=1u l=0.6u      ; NOR3, rated length
XMina_p1 INA_MID1 B_T VDDA VDDA sg13_hv_pmos w=6u l=0.5u      ; three in series, so three times the inverter PMOS
XMina_p2 INA_MID2 HOLD INA_MID1 VDDA sg13_hv_pmos w=6u l=0.5u ; as above
XMina_p3 INPUT_A WAIT_A INA_MID2 VDDA sg13_hv_pmos w=6u l=0.5u ; as above
XMwa_n1 WAIT_A INPUT_A VSS VSS sg13_hv_nmos w=1u l=0.6u       ; AOI21, rated length
XMwa_n2 WAIT_A A_T WA_MID VSS sg13_hv_nmos w=2u l=0.6u        ; two in series, so twice the inverter NMOS
XMwa_n3 WA_MID SB1_D VSS VSS sg13_hv_nmos w=2u l=0.6u         ; as above
XMwa_p1 WA_PMID INPUT_A VDDA VDDA sg13_hv_pmos w=4u l=0.5u    ; two in series, so twice the inverter PMOS
XMwa_p2 WAIT_A A_T WA_PMID VDDA sg13_hv_pmos w=4u l=0.5u      ; as above
XMwa_p3 WAIT_A SB1_D WA_PMID VDDA sg13_hv_pmos w=4u l=0.5u    ; as above
XMinb_n1 INPUT_B A_T VSS VSS sg13_hv_nmos w=1u l=0.6u         ; NOR3, rated length
XMinb_n2 INPUT_B HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u        ; NOR3, rated length
XMinb_n3 INPUT_B WAIT_B VSS VSS sg13_hv_nmos w=1u l=0.6u      ; NOR3, rated length
XMinb_p1 INB_MID1 A_T VDDA VDDA sg13_hv_pmos w=6u l=0.5u      ; three in series, so three times the inverter PMOS
XMinb_p2 INB_MID2 HOLD INB_MID1 VDDA sg13_hv_pmos w=6u l=0.5u ; as above
XMinb_p3 INPUT_B WAIT_B INB_MID2 VDDA sg13_hv_pmos w=6u l=0.5u ; as above
XMwb_n1 WAIT_B INPUT_B VSS VSS sg13_hv_nmos w=1u l=0.6u       ; AOI21, rated length
XMwb_n2 WAIT_B B_T WB_MID VSS sg13_hv_nmos w=2u l=0.6u        ; two in series, so twice the inverter NMOS
XMwb_n3 WB_MID SA1_D VSS VSS sg13_hv_nmos w=2u l=0.6u         ; as above
XMwb_p1 WB_PMID INPUT_B VDDA VDDA sg13_hv_pmos w=4u l=0.5u    ; two in series, so twice the inverter PMOS
XMwb_p2 WAIT_B B_T WB_PMID VDDA sg13_hv_pmos w=4u l=0.5u      ; as above
XMwb_p3 WAIT_B SA1_D WB_PMID VDDA sg13_hv_pmos w=4u l=0.5u    ; as above

* INPUT SWITCH DRIVERS
XMsa1_drv1_n SA1_B INPUT_A VSS VSS sg13_hv_nmos w=1u l=0.6u   ; rated length
XMsa1_drv1_p SA1_B INPUT_A VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; rated length
XMsa1_drv2_n SA1_T SA1_B VSS VSS sg13_hv_nmos w=1u l=0.6u     ; rated length
XMsa1_drv2_p SA1_T SA1_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u   ; rated length
XMsa1_drv3_n SA1_D SA1_T VSS VSS sg13_hv_nmos w=1u l=0.6u     ; rated length
XMsa1_drv3_p SA1_D SA1_T VDDA VDDA sg13_hv_pmos w=2u l=0.5u   ; rated length
XMsb1_drv1_n SB1_B INPUT_B VSS VSS sg13_hv_nmos w=1u l=0.6u   ; rated length
XMsb1_drv1_p SB1_B INPUT_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; rated length
XMsb1_drv2_n SB1_T SB1_B VSS VSS sg13_hv_nmos w=1u l=0.6u     ; rated length
XMsb1_drv2_p SB1_T SB1_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u   ; rated length
XMsb1_drv3_n SB1_D SB1_T VSS VSS sg13_hv_nmos w=1u l=0.6u     ; rated length
XMsb1_drv3_p SB1_D SB1_T VDDA VDDA sg13_hv_pmos w=2u l=0.5u   ; rated length

* SA1 AND SB1, DUMMIES ON BOTH SIDES
* Every edge of SA1 and SB1 moves about 1 fC of channel charge, into INP and out of INN at once,
* which the source impedance turns into a differential step of about 2 mV for tens of
* nanoseconds. Half-size dummies on the INP and INN sides as well as on AP take that charge back.
XMsa1_n INN SA1_T AP VSS sg13_hv_nmos w=0.6u l=0.6u            ; still on with a 1.5 V input at VDDA 3.0 V
XMsa1_p INN SA1_B AP VDDA sg13_hv_pmos w=1.2u l=0.5u           ; carries the upper half of the input range
XMsa1_dn AP SA1_D AP VSS sg13_hv_nmos w=0.3u l=0.6u          ; half-size dummy
XMsa1_dp AP SA1_T AP VDDA sg13_hv_pmos w=0.6u l=0.5u           ; half-size dummy
XMsa1_in_dn INN SA1_D INN VSS sg13_hv_nmos w=0.3u l=0.6u     ; half-size dummy on the input side
XMsa1_in_dp INN SA1_T INN VDDA sg13_hv_pmos w=0.6u l=0.5u      ; half-size dummy on the input side
XMsb1_n INP SB1_T AP VSS sg13_hv_nmos w=0.6u l=0.6u            ; same as SA1
XMsb1_p INP SB1_B AP VDDA sg13_hv_pmos w=1.2u l=0.5u           ; same as SA1
XMsb1_dn AP SB1_D AP VSS sg13_hv_nmos w=0.3u l=0.6u          ; half-size dummy
XMsb1_dp AP SB1_T AP VDDA sg13_hv_pmos w=0.6u l=0.5u           ; half-size dummy
XMsb1_in_dn INP SB1_D INP VSS sg13_hv_nmos w=0.3u l=0.6u     ; half-size dummy on the input side
XMsb1_in_dp INP SB1_T INP VDDA sg13_hv_pmos w=0.6u l=0.5u      ; half-size dummy on the input side

* SA2 AND SB2, DUMMIES ON N2 AND N1
* Kept near minimum because their drains load AOUT, which must stay below 0.2% of CB.
* A2's output is a few femtofarads at high impedance, so at each opening most of the channel
* charge lands on CA or CB instead of splitting in half, and the PMOS, with 1.2 V of gate drive,
* carries little channel charge. The dummies are therefore not half size. Their widths put the
* step on CA and CB at each opening within 7 uV at tt, ss_cold and ff_hot, with A2 itself driving
* AOUT (benches/blocks/switches_a2_tb.sp). The step on CA moves the residual by alpha2 times itself.
XMsa2_n AOUT A_T N2 VSS sg13_hv_nmos w=0.6u l=0.6u         ; near minimum, 10 pF through a few kohm settles in 1 us
XMsa2_p AOUT A_B N2 VDDA sg13_hv_pmos w=1.8u l=0.5u        ; three times the NMOS, for conduction with N2 near 1.2 V at ss_cold
XMsa2_dn N2 A_D N2 VSS sg13_hv_nmos w=0.5u l=0.6u          ; absorbs the NMOS channel charge that lands on CA
XMsa2_dp N2 A_T N2 VDDA sg13_hv_pmos w=2.1u l=0.5u         ; cancels the overlap charge left by both gates and the NMOS dummy
XMsb2_n AOUT B_T N1 VSS sg13_hv_nmos w=0.6u l=0.6u         ; same as SA2
XMsb2_p AOUT B_B N1 VDDA sg13_hv_pmos w=1.8u l=0.5u        ; same as SA2
XMsb2_dn N1 B_D N1 VSS sg13_hv_nmos w=0.5u l=0.6u          ; same as SA2
XMsb2_dp N1 B_T N1 VDDA sg13_hv_pmos w=2.1u l=0.5u         ; same as SA2

* SRA AND SRB, DUMMIES ON N2 AND N1
XMsra_n VNR R_T N2 VSS sg13_hv_nmos w=2u l=0.6u            ; charges 10 pF from 0 V with margin inside 1 us
XMsra_p VNR R_B N2 VDDA sg13_hv_pmos w=2u l=0.5u           ; balances the NMOS overlap charge
XMsra_dn N2 R_D N2 VSS sg13_hv_nmos w=1u l=0.6u            ; half-size dummy
XMsra_dp N2 R_T N2 VDDA sg13_hv_pmos w=1u l=0.5u           ; half-size dummy
XMsrb_n VNR R_T N1 VSS sg13_hv_nmos w=2u l=0.6u            ; same as SRA
XMsrb_p VNR R_B N1 VDDA sg13_hv_pmos w=2u l=0.5u           ; same as SRA
XMsrb_dn N1 R_D N1 VSS sg13_hv_nmos w=1u l=0.6u            ; half-size dummy
XMsrb_dp N1 R_T N1 VDDA sg13_hv_pmos w=1u l=0.5u           ; half-size dummy

* HOLD CAPACITORS
* Each in two halves, because one MIM device may not exceed 5625 um2.
XCA1 N2 VSS cap_cmim w=82u l=41u                           ; 10.1 pF with XCA2, sets the CA injection and leakage terms
XCA2 N2 VSS cap_cmim w=82u l=41u                           ; second half of CA
XCB1 N1 VSS cap_cmim w=82u l=41u                           ; 10.1 pF with XCB2, sets the CB injection and leakage terms
XCB2 N1 VSS cap_cmim w=82u l=41u                           ; second half of CB
.ends yerzo_switches
