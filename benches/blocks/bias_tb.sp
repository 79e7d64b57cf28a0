bias block testbench
.include corner.inc
.include cells.inc
.option method=gear reltol=1e-5

* SUPPLIES
VDDA vdda 0 {vdd}
VIDD vdda vdda_bias 0

* REFERENCE CURRENT
* A PMOS mirror on VDDA feeds the pin, so the pin sees real compliance.
IBENCH pref 0 10u
XMbench_diode pref pref vdda vdda sg13_hv_pmos w=10u l=2u
XMbench_out iref_src pref vdda vdda sg13_hv_pmos w=10u l=2u
VIREF iref_src iref 0

* CONTROLS
* The DC values give the operating point of the fast range for the AC run. The transient starts in
* power-down, leaves it at 2 us and changes to the low-power range at 12 us.
VPDH pd_h 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
VPDHB pd_hb 0 dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
VRANGEH range_h 0 dc {vdd} pwl(0 {vdd} 12u {vdd} 12.002u 0)
VRANGEHB range_hb 0 dc 0 pwl(0 0 12u 0 12.002u {vdd})

Xbias iref range_h range_hb pd_h pd_hb vbp vbn vnr vdda_bias 0 yerzo_bias

* LOADS
* One unit of each line is measured with its drain at 1.2 V. The rest of the gates on each line are
* lumped into one device with drain and source tied.
XMunit_p unit_p vbp vdda vdda sg13_hv_pmos w=5u l=2u
VUNITP unit_p 0 1.2
XMunit_n unit_n vbn 0 0 sg13_hv_nmos w=2u l=2u
VUNITN vdd_unit_n unit_n 0
VUNITN_SUPPLY vdd_unit_n 0 1.2
XMgates_p vdda vbp vdda vdda sg13_hv_pmos w=295u l=2u
XMgates_n 0 vbn 0 0 sg13_hv_nmos w=38u l=2u
XCw_vbp vbp 0 cparasitic c=40f
XCw_vbn vbn 0 cparasitic c=30f
XCw_vnr vnr 0 cparasitic c=40f
CNULL vnr 0 23p
ITEST vnr 0 dc 0 ac 1

.control
save v(vnr) v(iref) i(VIDD) i(VIREF) i(VUNITP) i(VUNITN)

* FOLLOWER GM
ac lin 1 100 100
let gm_vnr = real(1e6 / mag(v(vnr)))
set gm_vnr_us = "$&gm_vnr"

tran 2n 20u 0 10n

* UNIT CURRENTS AND VNR
let idd_total = i(VIDD) + i(VIREF)
let vnr_mv = 1e3 * (v(vnr) - 1.2)
let i_p = 0
let i_n = 0
let i_p_lp = 0
let i_n_lp = 0
let vnr_fast = -1e6
let vnr_lp = 1e6
let idd_fast = 0
let idd_lp = 0
let idd_pd = 0
let vnr_pd = 1e6
let v_iref = 0
meas tran i_p avg i(VUNITP) from=10u to=12u
meas tran i_n avg i(VUNITN) from=10u to=12u
meas tran i_p_lp avg i(VUNITP) from=18u to=20u
meas tran i_n_lp avg i(VUNITN) from=18u to=20u
meas tran vnr_fast avg vnr_mv from=10u to=12u
meas tran vnr_lp avg vnr_mv from=18u to=20u
meas tran idd_fast avg idd_total from=10u to=12u
meas tran idd_lp avg idd_total from=18u to=20u
meas tran idd_pd avg idd_total from=1u to=2u
meas tran vnr_pd max v(vnr) from=1u to=2u
meas tran v_iref avg v(iref) from=10u to=12u
let i_unit_p_ua = 1e6 * i_p
let i_unit_n_ua = 1e6 * i_n
let i_unit_p_lp_ua = 1e6 * i_p_lp
let i_unit_n_lp_ua = 1e6 * i_n_lp
let vnr = 1.2 + 1e-3 * vnr_fast
let dvnr_range_mv = vnr_lp - vnr_fast
let idd_ua = 1e6 * idd_fast
let idd_lp_ua = 1e6 * idd_lp
let idd_pd_na = 1e9 * idd_pd
let vnr_pd_mv = 1e3 * vnr_pd

* RANGE CHANGE EXCURSION
let vnr_min = 0
let vnr_max = 0
meas tran vnr_min min vnr_mv from=12u to=18u
meas tran vnr_max max vnr_mv from=12u to=18u
let dvnr_peak_mv = vnr_max - vnr_fast
if vnr_fast - vnr_min > dvnr_peak_mv
  let dvnr_peak_mv = vnr_min - vnr_fast
end

* VNR WAKE
* VNR must stay within 1 mV of its settled value from this time on.
let band_low = vnr_fast - 1
let band_high = vnr_fast + 1
let t_low = -1
let t_high = 0
meas tran t_low when vnr_mv=$&band_low cross=last from=2u to=12u
meas tran t_high when vnr_mv=$&band_high cross=last from=2u to=12u
let t_vnr_us = 1e6 * (t_low - 2u)
if t_high > t_low
  let t_vnr_us = 1e6 * (t_high - 2u)
end
if t_low < 2u or t_low > 12u or t_high > 12u
  let t_vnr_us = 1e3
end

echo "i_unit_p_ua = $&i_unit_p_ua"
echo "i_unit_n_ua = $&i_unit_n_ua"
echo "i_unit_p_lp_ua = $&i_unit_p_lp_ua"
echo "i_unit_n_lp_ua = $&i_unit_n_lp_ua"
echo "vnr = $&vnr"
echo "gm_vnr_us = $gm_vnr_us"
echo "dvnr_range_mv = $&dvnr_range_mv"
echo "dvnr_peak_mv = $&dvnr_peak_mv"
echo "idd_ua = $&idd_ua"
echo "idd_lp_ua = $&idd_lp_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "vnr_pd_mv = $&vnr_pd_mv"
echo "v_iref = $&v_iref"
echo "t_vnr_us = $&t_vnr_us"
.endc
.end
