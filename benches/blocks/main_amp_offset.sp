Yerzo main amplifier, input offset in unity feedback
.include corner.inc
.include cells.inc
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBIAS vbias 0 {vdd}
XMbias vbp vbp vbias vbias sg13_hv_pmos w=5u l=2u ng=1
IBP vbp 0 5u
VPD pd_h 0 0
VPDB pd_hb 0 {vdd}

* INPUTS AND NULL
VINP inp 0 1.0
VN1 n1 0 1.2
VVNR vnr 0 1.2

* AMPLIFIER
Xamp inp out n1 vnr out vbp pd_h pd_hb vdda 0 yerzo_main_amp

* LOAD
VREF vref 0 1.0
RLOAD out vref 10k

.control
op
let vos_uv = (v(out) - v(inp))*1e6
echo "vos_uv = $&vos_uv"
.endc
.end
