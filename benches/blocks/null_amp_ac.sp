Yerzo nulling amplifier, open-loop gain, transconductance and phase-A loop, both ranges
.include corner.inc
.include cells.inc
.option method=gear reltol=1e-4
* The power-down copy leaves nodes held by leakage alone, which stops Newton at ss_cold. A
* 1e15 ohm shunt on every node lets the operating point converge and adds only femtoamperes.
.option rshunt=1e15
.param ibias=5u

* BIAS STAND-IN
* Every amplifier copy gets its own pair of diodes, so no AC current crosses between copies
* through a shared bias line.
.subckt bias_stand_in VBP VBN VDDA VSS
XMbp VBP VBP VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
IBP VBP VSS {ibias}
XMbn VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1
IBN VDDA VBN {ibias}
.ends bias_stand_in

* SUPPLIES AND COMMON LINES
VDDA vdda 0 {vdd}
VDDG vddg 0 {vdd}
VDDP vddp 0 {vdd}
VPD pd_h 0 0
VPDB pd_hb 0 {vdd}
VCM cm 0 1.0
VVNR vnr 0 1.2

* OPEN-LOOP GAIN
* The inductor closes a DC loop from AOUT to N2, so AOUT settles at VNR plus the systematic
* offset over alpha2, and the capacitor grounds N2 at every test frequency.
Xbias_gain vbp_g vbn_g vdda 0 bias_stand_in
VAPG ap_g 0 1.0 ac 1
Xgain ap_g cm n2_g vnr aout_g vbp_g vbn_g pd_h pd_hb vddg 0 yerzo_null_amp
LFBG aout_g n2_g 1T
CFBG n2_g 0 1
CLG aout_g 0 10p

* TRANSCONDUCTANCE FROM AP
Xbias_gm vbp_m vbn_m vdda 0 bias_stand_in
VAPM ap_m 0 1.0 ac 1
Xgm ap_m cm vnr vnr aout_m vbp_m vbn_m pd_h pd_hb vdda 0 yerzo_null_amp
VHOLDM aout_m 0 1.2

* TRANSCONDUCTANCE FROM N2
Xbias_gn vbp_n vbn_n vdda 0 bias_stand_in
VN2N n2_n 0 1.2 ac 1
Xgn cm cm n2_n vnr aout_n vbp_n vbn_n pd_h pd_hb vdda 0 yerzo_null_amp
VHOLDN aout_n 0 1.2

* OUTPUT NODE CAPACITANCE
Xbias_cap vbp_c vbn_c vdda 0 bias_stand_in
Xcap cm cm vnr vnr aout_c vbp_c vbn_c pd_h pd_hb vdda 0 yerzo_null_amp
VHOLDC aout_c 0 1.2 ac 1

* PHASE-A LOOP GAIN
* The loop is broken at the N2 gate, so AOUT keeps CA as its load.
Xbias_loop vbp_l vbn_l vdda 0 bias_stand_in
Xloop cm cm n2_l vnr aout_l vbp_l vbn_l pd_h pd_hb vdda 0 yerzo_null_amp
CAL aout_l 0 10p
LBRK aout_l n2_l 1T
CBRK n2_l inject 1
VINJ inject 0 0 ac 1

* PHASE-A STEP
Xbias_step vbp_s vbn_s vdda 0 bias_stand_in
VAPS ap_s 0 pwl(0 1.0 1u 1.0 1.001u 1.001)
Xstep ap_s cm aout_s vnr aout_s vbp_s vbn_s pd_h pd_hb vdda 0 yerzo_null_amp
CAS aout_s 0 10p

* POWER-DOWN
* The bias block holds VBP at VDDA and VBN at VSS in power-down.
VPDP pd_on 0 {vdd}
Xpd cm cm vnr vnr aout_p vddp 0 pd_on 0 vddp 0 yerzo_null_amp
CLP aout_p 0 10p

.control
set noinit
foreach range fast lp
  strcmp fast_range $range fast
  if $fast_range <> 0
    alterparam ibias = 1.25u
    reset
  end

  * OPERATING POINT
  op
  let idd_ua = -i(vddg)*1e6
  let ipd_na = -i(vddp)*1e9
  let aout_v = v(aout_g)
  echo "idd_ua_$range = $&idd_ua"
  echo "ipd_na_$range = $&ipd_na"
  echo "aout_v_$range = $&aout_v"

  * NULL RANGE
  dc VAPS 0.997 1.003 0.006
  let n2_minus3_mv = (v(aout_s)[0] - 1.2)*1e3
  let n2_plus3_mv = (v(aout_s)[1] - 1.2)*1e3
  echo "null_n2_mv_minus3_$range = $&n2_minus3_mv"
  echo "null_n2_mv_plus3_$range = $&n2_plus3_mv"

  * SMALL SIGNAL
  ac dec 20 0.01 1g
  let gain = v(aout_g)/v(ap_g)
  let gain_db_vec = db(gain)
  let gm_vec = i(vholdm)
  let alpha_vec = -i(vholdn)/i(vholdm)
  let cap_vec = imag(-i(vholdc))/(2*pi*frequency)
  let loop = -v(aout_l)/v(n2_l)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  let gain_db = -1
  let gain_deg = -1
  let gm_us = -1
  let alpha2 = -1
  let c_aout_ff = -1
  let ugf = -1
  let phase_ugf = 1
  meas ac gain_db find gain_db_vec at=0.1
  let gain_ph = 180/pi*cph(gain)
  meas ac gain_deg find gain_ph at=0.1
  let gm_re = real(gm_vec)*1e6
  meas ac gm_us find gm_re at=1k
  let alpha_re = real(alpha_vec)
  meas ac alpha2 find alpha_re at=1k
  let cap_ff = cap_vec*1e15
  meas ac c_aout_ff find cap_ff at=10meg
  meas ac ugf when loop_db=0
  if ugf > 0
    meas ac phase_ugf find loop_deg at=ugf
  end

  let ugf_khz = ugf/1e3
  let pm_deg = 180 + phase_ugf
  echo "gain_db_$range = $&gain_db"
  echo "gain_deg_$range = $&gain_deg"
  echo "gm_us_$range = $&gm_us"
  echo "alpha2_$range = $&alpha2"
  echo "c_aout_ff_$range = $&c_aout_ff"
  if ugf > 0
    echo "loop_ugf_khz_$range = $&ugf_khz"
    echo "loop_pm_deg_$range = $&pm_deg"
  else
    echo "loop_ugf_khz_$range = failed"
    echo "loop_pm_deg_$range = failed"
  end

  * PHASE-A STEP
  tran 2n 12u
  let start = v(aout_s)[0]
  meas tran final find v(aout_s) at=11.9u
  let target = start + 0.632*(final - start)
  let t63 = -1
  meas tran t63 when v(aout_s)=target rise=1 td=1u
  if t63 > 0
    let tau_ns = (t63 - 1u)*1e9
    let step_mv = (final - start)*1e3
    echo "step_tau_ns_$range = $&tau_ns"
    echo "step_aout_mv_$range = $&step_mv"
  else
    echo "step_tau_ns_$range = failed"
  end
end
.endc
.end
