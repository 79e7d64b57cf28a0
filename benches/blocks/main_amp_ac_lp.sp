Yerzo main amplifier, loop gain in unity feedback, low-power range
.include corner.inc
.include cells.inc
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBIAS vbias 0 {vdd}
XMbias vbp vbp vbias vbias sg13_hv_pmos w=5u l=2u ng=1
IBP vbp 0 1.25u
VPD pd_h 0 0
VPDB pd_hb 0 {vdd}

* INPUTS AND NULL
VINP inp 0 1.0
VN1 n1 0 1.2
VVNR vnr 0 1.2

* AMPLIFIER
Xamp inp inn n1 vnr out vbp pd_h pd_hb vdda 0 yerzo_main_amp

* LOOP BREAK
* The inductor closes the loop at DC only, and the capacitor drives INN at every test frequency.
LBREAK out inn 1e9
CBREAK inn inject 1
VINJ inject 0 0 ac 1

* LOAD
VREF vref 0 1.0
RLOAD out vref 10k
CLOAD out 0 10p

.control
op
let idd_ua = -i(vdda)*1e6
let vos_sys_uv = (v(out) - v(inp))*1e6
echo "idd_ua = $&idd_ua"
echo "vos_sys_uv = $&vos_sys_uv"

dc VINP 0.999 1.001 0.002
let gain_inp = (v(out)[1] - v(out)[0])/0.002
set gain_inp = $&gain_inp
dc VN1 1.19 1.21 0.02
let alpha1 = (v(out)[1] - v(out)[0])/0.02/$gain_inp
echo "alpha1 = $&alpha1"
dc VN1 1.16 1.24 0.08
let alpha1_40mv = (v(out)[1] - v(out)[0])/0.08/$gain_inp
echo "alpha1_40mv = $&alpha1_40mv"

ac dec 40 1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0
meas ac phase_fu find loop_deg at=fu
meas ac dc_gain_db find loop_db at=1
let gbw_mhz = fu/1e6
let pm_deg = 180 + phase_fu
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
