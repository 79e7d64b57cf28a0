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

* SECOND STAGE
XMsrc OUT VBP VDDA VDDA sg13_hv_pmos w=170u l=2u ng=34                   ; 34 units, 170 uA
XMgain OUT X1 VSS VSS sg13_hv_nmos w=77u l=1u ng=8                       ; gm/ID 8.7, same VGS as the load

* COMPENSATION
XRz X1 ZC VSS rppd w=1u l=5.8u                                           ; 1.5 kohm, LHP zero near 30 MHz
XCc ZC OUT cap_cmim w=63u l=63u                                          ; 6 pF, GBW near 7 MHz

* POWER-DOWN CLAMPS
* VBP is also pulled up here, so OUT is high impedance in power-down without relying on the
* bias block's own clamp.
XMclamp X1 PD_H VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1                    ; full-swing gate, rated length
XMvbp_off VBP PD_HB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1              ; full-swing gate, rated length

.ends yerzo_main_amp
