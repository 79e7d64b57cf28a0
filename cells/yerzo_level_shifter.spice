.subckt yerzo_level_shifter IN OUT OUT_B VDDD VDDA VSS

* INPUT COMPLEMENT ON VDDD
XMinv_n IN_B IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      ; VDDD swing only, minimum length for speed at 1.08 V
XMinv_p IN_B IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1     ; twice the NMOS width to centre the trip point on VDDD/2

* CROSS-COUPLED STAGE
* The input NMOS must beat a PMOS with the whole VDDA on its gate while it has only about 0.2 V of
* overdrive (sf, -40 C, VDDD 1.08 V, VDDA 3.6 V), so its W/L is 32 times the pull-up W/L.
XMpull_set NODE_SET IN VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2      ; W/L 8, VDDD gate so minimum length
XMpull_reset NODE_RESET IN_B VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2 ; mirror of the set side
XMup_set NODE_SET NODE_RESET VDDA VDDA sg13_hv_pmos w=0.5u l=2u     ; W/L 0.25, current-limited pull-up, full-swing gate above the rated 0.5 um
XMup_reset NODE_RESET NODE_SET VDDA VDDA sg13_hv_pmos w=0.5u l=2u   ; mirror of the set side

* OUTPUT BUFFERS
XMout_n OUT NODE_SET VSS VSS sg13_hv_nmos w=1u l=0.6u       ; rated length for the full VDDA swing
XMout_p OUT NODE_SET VDDA VDDA sg13_hv_pmos w=2u l=0.5u     ; rated length, twice the NMOS width for even edges
XMoutb_n OUT_B NODE_RESET VSS VSS sg13_hv_nmos w=1u l=0.6u  ; same as the OUT buffer
XMoutb_p OUT_B NODE_RESET VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; same as the OUT buffer
.ends yerzo_level_shifter
