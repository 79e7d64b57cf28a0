.subckt yerzo_main_amp INP INN N1 VNR OUT VBP PD_H PD_HB VDDA VSS

* INPUT PAIR
XMtail TAIL VBP VDDA VDDA sg13_hv_pmos w=35u l=2u ng=7                   ; 7 units, 35 uA
XMinp X1 INP TAIL TAIL sg13_hv_pmos w=200u l=1u ng=10                    ; gm/ID 17, 200 um2 for offset
XMinn MIR INN TAIL TAIL sg13_hv_pmos w=200u l=1u ng=10                   ; gm/ID 17, 200 um2 for offset

* NULL PAIR
* One input-pair finger on a tenth of the input tail, so the null pair sits at the input pair's
* current density and alpha1 stays at 0.1 in both ranges.
XMntail NTAIL VBP VDDA VDDA sg13_hv_pmos w=3.5u l=2u ng=1                ; 0.7 unit, 3.5 uA
XMn1 X1 N1 NTAIL NTAIL sg13_hv_pmos w=20u l=1u ng=2                      ; one input finger in two halves to interdigitate, gm/ID 17, alpha1 0.1
XMnr MIR VNR NTAIL NTAIL sg13_hv_pmos w=20u l=1u ng=2                    ; one input finger in two halves to interdigitate, gm/ID 17, alpha1 0.1

* MIRROR LOAD
XMmir MIR MIR VSS VSS sg13_hv_nmos w=30u l=4u ng=2                       ; gm/ID 7.6, 120 um2 for offset
XMout1 X1 MIR VSS VSS sg13_hv_nmos w=30u l=4u ng=2                       ; gm/ID 7.6, 120 um2 for offset

* CLASS-AB OUTPUT
* X1 drives the NMOS gate directly and the PMOS gate GP through the floating pair, so both gates
* move together. The two diode stacks copy the output devices at a tenth of their current, which
* sets the quiescent current by the translinear loops VSG(out) + VSG(M7) = VSG(P3) + VSG(P4) and
* VGS(out) + VGS(M8) = VGS(N5) + VGS(N6).
XMpout OUT GP VDDA VDDA sg13_hv_pmos w=110u l=0.5u ng=10                 ; 10 units, 100 uA quiescent, sources 1 mA with GP near 1 V
XMnout OUT X1 VSS VSS sg13_hv_nmos w=45u l=1u ng=10                      ; 10 units, 100 uA quiescent at the mirror's VGS
XMab_p X1 VBAP GP VDDA sg13_hv_pmos w=20u l=1u ng=2                      ; floating pair, gm/ID 12 at half of Ib
XMab_n GP VBAN X1 VSS sg13_hv_nmos w=6u l=1u ng=1                        ; floating pair, gm/ID 12 at half of Ib
XMab_top GP VBP VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2                   ; 2 units, Ib of 10 uA into the pair
XMab_bottom X1 BN VSS VSS sg13_hv_nmos w=4.5u l=1u ng=1                  ; copy of N6, takes Ib back out of X1

* CLASS-AB BIAS
XMp3 P3 P3 VDDA VDDA sg13_hv_pmos w=11u l=0.5u ng=1                      ; one output unit at Ib
XMp4 VBAP VBAP P3 VDDA sg13_hv_pmos w=40u l=1u ng=4                      ; twice the floating PMOS
XMp_sink VBAP BN VSS VSS sg13_hv_nmos w=4.5u l=1u ng=1                   ; copy of N6, Ib
XMn_source VBAN VBP VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2               ; 2 units, Ib
XMn5 VBAN VBAN BN VSS sg13_hv_nmos w=12u l=1u ng=2                       ; twice the floating NMOS
XMn6 BN BN VSS VSS sg13_hv_nmos w=4.5u l=1u ng=1                         ; one output unit at Ib

* COMPENSATION
XRz X1 ZC VSS rppd w=1u l=5.8u                                           ; 1.5 kohm, LHP zero near 30 MHz
XCc ZC OUT cap_cmim w=63u l=63u                                          ; 6 pF, GBW near 7 MHz

* POWER-DOWN CLAMPS
* VBP is also pulled up here, so OUT is high impedance in power-down without relying on the
* bias block's own clamp. GP goes to VDDA with it, because the floating pair no longer holds it.
* The floating pair's gates go to the rails too. Left to their diode stacks they float about 0.4 V
* inside the rails, and the pair then conducts from GP, held at VDDA, into X1, held at VSS (0.70 uA
* at ff_hot, extracted). power_down at ff_hot reads 3.6 nA on the schematic with both switches,
* 4.6 nA with XMban_off alone and 107 nA with XMbap_off alone; on the extracted core XMban_off
* alone left VBAP 0.39 V below VDDA and 192 nA.
XMclamp X1 PD_H VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1                    ; full-swing gate, rated length
XMvbp_off VBP PD_HB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1              ; full-swing gate, rated length
XMgp_off GP PD_HB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1                ; full-swing gate, rated length
XMban_off VBAN PD_H VSS VSS sg13_hv_nmos w=6u l=1u ng=1                  ; the floating NMOS row's right end unit, same size as its dummy
XMbap_off VBAP PD_HB VDDA VDDA sg13_hv_pmos w=10u l=1u ng=1              ; the floating PMOS row's right end unit, same size as its dummy

.ends yerzo_main_amp
