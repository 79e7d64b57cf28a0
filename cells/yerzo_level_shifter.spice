.subckt yerzo_level_shifter IN OUT OUT_B VDDD VDDA VSS

* INPUT COMPLEMENT ON VDDD
XMinv_n IN_B IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      ; VDDD swing only, minimum length for speed at 1.08 V
XMinv_p IN_B IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1     ; twice the NMOS width to centre the trip point on VDDD/2

* PULL-DOWNS
* Each pull-down works through a cascode whose gate sits at VDDD, so its drain (MID) never rises
* above about VDDD less a threshold. The kicks of the VDDD gates then stay off NODE_SET and
* NODE_RESET while they are high, and the 0.45 um devices never see VDDA.
* The stack must beat a pull-up with the whole VDDA on its gate while it has only about 0.2 V of
* overdrive (sf, -40 C, VDDD 1.08 V, VDDA 3.6 V); at half VDDA it sinks 2.4 times the pull-up's current.
XMpull_set MID_SET IN VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2             ; W/L 8, VDDD gate and drain, so minimum length
XMcasc_set NODE_SET VDDD MID_SET VSS sg13_hv_nmos w=4.8u l=0.6u ng=2       ; takes the VDDA swing on its drain, so rated length
XMpull_reset MID_RESET IN_B VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2       ; mirror of the set side
XMcasc_reset NODE_RESET VDDD MID_RESET VSS sg13_hv_nmos w=4.8u l=0.6u ng=2 ; mirror of the set side

* CROSS-COUPLED LOADS
* The keepers hold the low node at VSS while its pull-down turns off and while the other node
* falls through the on pull-up's gate capacitance; without them it floats and is kicked 0.5 V
* below VSS. Each keeper's gate is the other node, which is already low whenever its own node has
* to rise, so a keeper never opposes a flip.
XMup_set NODE_SET NODE_RESET VDDA VDDA sg13_hv_pmos w=0.3u l=1.8u      ; W/L 1/6, weak for the margin, narrow to keep its gate charge small
XMup_reset NODE_RESET NODE_SET VDDA VDDA sg13_hv_pmos w=0.3u l=1.8u    ; mirror of the set side
XMkeep_set NODE_SET NODE_RESET VSS VSS sg13_hv_nmos w=1u l=0.6u        ; full-swing gate at rated length; twice the width kicks more than it holds
XMkeep_reset NODE_RESET NODE_SET VSS VSS sg13_hv_nmos w=1u l=0.6u      ; mirror of the set side

* OUTPUT BUFFERS
* The loads couple the far edge of the other output into a held output, so the buffers are sized
* to hold it within 0.05 V of its rail; their gates also steady NODE_SET and NODE_RESET.
XMout_n OUT NODE_SET VSS VSS sg13_hv_nmos w=2u l=0.6u             ; rated length for the full VDDA swing
XMout_p OUT NODE_SET VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=2      ; rated length, twice the NMOS width for even edges
XMoutb_n OUT_B NODE_RESET VSS VSS sg13_hv_nmos w=2u l=0.6u        ; same as the OUT buffer
XMoutb_p OUT_B NODE_RESET VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=2 ; same as the OUT buffer
.ends yerzo_level_shifter
