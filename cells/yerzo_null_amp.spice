.subckt yerzo_null_amp AP AN N2 VNR AOUT VBP VBN PD_H PD_HB VDDA VSS

* INPUT PAIR
XMtail TAIL VBP VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4                  ; 4 units, 20 uA
XMinp FOLDL AP TAIL TAIL sg13_hv_pmos w=88u l=2u ng=10                 ; gm/ID 12.5, gm 125 uS, 176 um2 for offset
XMinn FOLDR AN TAIL TAIL sg13_hv_pmos w=88u l=2u ng=10                 ; gm/ID 12.5, gm 125 uS, 176 um2 for offset

* NULL PAIR
* The null pair runs at the input pair's current density (3 of its 10 fingers on 0.3 of its tail),
* so alpha2 stays at 0.3 across corners and both ranges.
XMntail NTAIL VBP VDDA VDDA sg13_hv_pmos w=6u l=2u ng=1                 ; 1.2 units, 6 uA
XMn2 FOLDR N2 NTAIL NTAIL sg13_hv_pmos w=26.4u l=2u ng=3               ; gm/ID 12.5, alpha2 0.3
XMnr FOLDL VNR NTAIL NTAIL sg13_hv_pmos w=26.4u l=2u ng=3              ; gm/ID 12.5, alpha2 0.3

* FOLDING SINKS
* Each sink is two L = 8 um devices in series, mirrored from a local reference rather than VBN.
* Sink gm adds straight to the input-referred offset, so the sinks take a low gm/ID on a long
* channel. The stack halves the L = 8 um table density, which sets their width.
XMsinkl_top FOLDL VSINK SINKL VSS sg13_hv_nmos w=32u l=8u ng=4          ; 4 x reference, 20 uA, gm/ID 4.5, 512 um2 a sink for offset
XMsinkl_bot SINKL VSINK VSS VSS sg13_hv_nmos w=32u l=8u ng=4            ; 4 x reference, 20 uA, gm/ID 4.5, 512 um2 a sink for offset
XMsinkr_top FOLDR VSINK SINKR VSS sg13_hv_nmos w=32u l=8u ng=4          ; 4 x reference, 20 uA, gm/ID 4.5, 512 um2 a sink for offset
XMsinkr_bot SINKR VSINK VSS VSS sg13_hv_nmos w=32u l=8u ng=4            ; 4 x reference, 20 uA, gm/ID 4.5, 512 um2 a sink for offset

* NMOS CASCODES
XMcasl MIRROR VCN FOLDL VSS sg13_hv_nmos w=3u l=1u ng=2                ; gm/ID 8.5 at 7 uA, same as the AOUT side
XMcasr AOUT VCN FOLDR VSS sg13_hv_nmos w=3u l=1u ng=2                  ; gm/ID 8.5 at 7 uA, narrow for AOUT

* CASCODED MIRROR
XMmirl MIRL MIRROR VDDA VDDA sg13_hv_pmos w=18u l=8u ng=2              ; gm/ID 4 at 7 uA, 144 um2 for offset
XMmirr MIRR MIRROR VDDA VDDA sg13_hv_pmos w=18u l=8u ng=2              ; gm/ID 4 at 7 uA, 144 um2 for offset
XMpcasl MIRROR VCP MIRL VDDA sg13_hv_pmos w=2.6u l=0.5u ng=2           ; gm/ID 6.5 at 7 uA, same as the AOUT side
XMpcasr AOUT VCP MIRR VDDA sg13_hv_pmos w=2.6u l=0.5u ng=2             ; gm/ID 6.5 at 7 uA, narrow for AOUT

* SINK REFERENCE
XMsref_src VSINK VBP VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1              ; 1 unit, 5 uA
XMsref_top VSINK VSINK SREF VSS sg13_hv_nmos w=8u l=8u ng=1             ; quarter of a sink device
XMsref_bot SREF VSINK VSS VSS sg13_hv_nmos w=8u l=8u ng=1               ; quarter of a sink device

* NMOS CASCODE BIAS
XMcn_src VCN VBP VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1                  ; 1 unit, 5 uA
XMcn_top VCN VCN CNREF VSS sg13_hv_nmos w=3u l=1u ng=2                  ; copy of the cascode
XMcn_bot CNREF CNREF VSS VSS sg13_hv_nmos w=12u l=2u ng=2               ; gm/ID 12, sets the folding nodes near 0.7 V

* PMOS CASCODE BIAS
XMcp_top VCPREF VCPREF VDDA VDDA sg13_hv_pmos w=11.4u l=1u ng=2         ; gm/ID 10, mirror VSD near 0.8 V
XMcp_bot VCP VCP VCPREF VDDA sg13_hv_pmos w=2.6u l=0.5u ng=2            ; copy of the cascode
XMcp_sink VCP VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1                   ; 1 unit, 5 uA

* POWER-DOWN CLAMPS
XMoff_sink VSINK PD_H VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1             ; full-swing gate, rated length
XMoff_cn VCN PD_H VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1                 ; full-swing gate, rated length
XMoff_cp VCP PD_HB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1              ; full-swing gate, rated length
XMoff_mir MIRROR PD_HB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1          ; full-swing gate, rated length

.ends yerzo_null_amp
