Yerzo nulling amplifier, raw input offset in unity feedback
.include corner.inc
.include cells.inc
.option method=gear reltol=1e-4
.param ibias=5u

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
XMbp vbp vbp vdda vdda sg13_hv_pmos w=5u l=2u ng=1
IBP vbp 0 {ibias}
XMbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
IBN vdda vbn {ibias}
VPD pd_h 0 0
VPDB pd_hb 0 {vdd}

* INPUTS AND NULL
VCM ap 0 1.0
VVNR vnr 0 1.2

* AMPLIFIER
* The 0.2 V source shifts the feedback, so AOUT balances at 1.2 V while both inputs sit at the
* common mode.
Xamp ap an vnr vnr aout vbp vbn pd_h pd_hb vdda 0 yerzo_null_amp
VSHIFT aout an 0.2

.control
op
let vos_uv = (v(an) - v(ap))*1e6
let aout_v = v(aout)
echo "vos_uv = $&vos_uv"
echo "aout_v = $&aout_v"

* COMMON-MODE RANGE
dc VCM 0.5 1.5 0.5
let vos_cm = (v(an) - v(ap))*1e6
let vos_cm05_uv = vos_cm[0]
let vos_cm15_uv = vos_cm[2]
echo "vos_cm05_uv = $&vos_cm05_uv"
echo "vos_cm15_uv = $&vos_cm15_uv"

* LOW-POWER RANGE
alterparam ibias = 1.25u
reset
op
let vos_lp_uv = (v(an) - v(ap))*1e6
echo "vos_lp_uv = $&vos_lp_uv"
.endc
.end
