.subckt yerzo_bias IREF RANGE_H RANGE_HB PD_H PD_HB VBP VBN VNR VDDA VSS

* REFERENCE LEG
* IREF flows through the series switch, then the rppd that lifts REF_TOP to the follower gate, then
* the master diode. The switch is a PMOS because REF_TOP sits near 2 V, where an NMOS would lose its drive.
XMref_switch REF_TOP PD_H IREF VDDA sg13_hv_pmos w=4u l=1u     ; full-swing gate, long for leakage in power-down, drops about 80 mV at 10 uA
XRref REF_TOP MASTER VSS rppd w=0.5u l=255u                    ; 133 kohm, sets REF_TOP so that VNR sits near 1.2 V
XMmaster MASTER MASTER VSS VSS sg13_hv_nmos w=8u l=2u ng=4     ; four NMOS units at 2.5 uA, gm/ID 8, one finger a unit

* VBP LEG
* Four equal sinks of 2.5 uA, three of them switched by RANGE_H, give exactly four times the current
* in the fast range. The always-on sink has a switch too, so that every sink sees the same drop.
* RANGE_HB is left unconnected because the range switches are NMOS only.
XMsink1 SINK1 MASTER VSS VSS sg13_hv_nmos w=2u l=2u            ; one master unit, 2.5 uA
XMsink2 SINK2 MASTER VSS VSS sg13_hv_nmos w=2u l=2u            ; one master unit, 2.5 uA
XMsink3 SINK3 MASTER VSS VSS sg13_hv_nmos w=2u l=2u            ; one master unit, 2.5 uA
XMsink4 SINK4 MASTER VSS VSS sg13_hv_nmos w=2u l=2u            ; one master unit, 2.5 uA
XMrange1 SINK_SUM VDDA SINK1 VSS sg13_hv_nmos w=1u l=0.6u      ; always on, matches the drop of the range switches
XMrange2 SINK_SUM RANGE_H SINK2 VSS sg13_hv_nmos w=1u l=0.6u   ; full-swing gate at rated length, drop under 10 mV
XMrange3 SINK_SUM RANGE_H SINK3 VSS sg13_hv_nmos w=1u l=0.6u   ; as above
XMrange4 SINK_SUM RANGE_H SINK4 VSS sg13_hv_nmos w=1u l=0.6u   ; as above
XMcascode VBP REF_TOP SINK_SUM VSS sg13_hv_nmos w=4u l=1u      ; gm/ID 8 at 10 uA, holds the sinks near the master VDS
XMdiode_p VBP VBP VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2       ; two PMOS units, 5 uA each fast, 1.25 uA low-power

* VBN LEG
XMsource_n VBN VBP VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2      ; two PMOS units, gm/gds near 900 keeps the copy within 1%
XMdiode_n VBN VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=2          ; two NMOS units, 5 uA each fast, 1.25 uA low-power

* VNR FOLLOWER
XMfollower VDDA REF_TOP VNR VSS sg13_hv_nmos w=56u l=1u ng=4   ; gm/ID 20 at 10 uA, about 200 uS
XMfollower_sink VNR MASTER VSS VSS sg13_hv_nmos w=8u l=2u ng=4 ; four master units, 10 uA in both ranges

* POWER-DOWN CLAMPS
XMclamp_master MASTER PD_H VSS VSS sg13_hv_nmos w=1u l=0.6u    ; rated length, holds only gate charge
XMclamp_top REF_TOP PD_H VSS VSS sg13_hv_nmos w=1u l=0.6u      ; rated length, turns the follower off
XMclamp_vnr VNR PD_H VSS VSS sg13_hv_nmos w=1u l=0.6u          ; rated length, no speed needed in power-down
XMclamp_vbn VBN PD_H VSS VSS sg13_hv_nmos w=1u l=0.6u          ; rated length
XMclamp_vbp VBP PD_HB VDDA VDDA sg13_hv_pmos w=2u l=0.5u       ; rated length, pulls about 3 pF of VBP gates to VDDA
.ends yerzo_bias
