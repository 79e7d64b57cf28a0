switch network driven by the nulling amplifier
.include corner.inc
.include cells.inc
.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14

* SUPPLIES AND BIAS
* IREF comes from a PMOS mirror on VDDA, as in the whole-circuit benches. VDDA ramps up in 0.5 us
* with power-down on, which releases at 0.6 us in the fast range, and the run starts from zero.
VDDA vdda 0 pwl(0 0 0.5u {vdd})
VREF_HALF half 0 {vdd/2}
Iref_master ref_gate 0 10u
XMref_diode ref_gate ref_gate vdda vdda sg13_hv_pmos w=20u l=2u
XMref_out iref ref_gate vdda vdda sg13_hv_pmos w=20u l=2u
Cref_gate ref_gate vdda 1p
VPD pd_h 0 pwl(0 0 0.5u {vdd} 0.6u {vdd} 0.602u 0)
VPDB pd_hb 0 pwl(0 0 0.6u 0 0.602u {vdd})
VRANGE range_h 0 pwl(0 0 0.5u {vdd})
VRANGEB range_hb 0 0
Xbias iref range_h range_hb pd_h pd_hb vbp vbn vnr vdda 0 yerzo_bias

* INPUTS
* INP carries a main-amplifier offset of 0.5 mV. In phase B the loop through A1 is stood in for
* by INN following N1 with A1's null gain of 0.1, so A2 settles CB as it does in the macro.
VINP inp_src 0 1.0005
RINP inp_src inp 1k
EINN inn_src 0 vol='1.0 + 0.1 * (v(n1) - v(vnr))'
RINN inn_src inn 1k

* NULLING AMPLIFIER AND SWITCHES
Xnull ap inn n2 vnr aout vbp vbn pd_h pd_hb vdda 0 yerzo_null_amp
Xsw ph phr inp inn ap aout n1 n2 vnr vdda 0 yerzo_switches

* WIRING, AS IN YERZO_CORE
XCw_inp inp 0 cparasitic c=30f
XCw_inn inn 0 cparasitic c=40f
XCw_n1 n1 0 cparasitic c=25f
XCw_n2 n2 0 cparasitic c=15f
XCw_aout aout 0 cparasitic c=4f
XCw_vnr vnr 0 cparasitic c=40f

* PHASES
* Reset until 2.01 us, then six periods at 500 kHz from phase A, and reset again from phase B.
* PHR falls with the first PH edge, as the sequencer releases it on a rising clock edge.
VPHR phr 0 pwl(0 0 0.5u {vdd} 2.01u {vdd} 2.012u 0 13.5u 0 13.502u {vdd})
VPH ph 0 pulse(0 {vdd} 2.01u 2n 2n 998n 2u)

.control
save v(aout) v(n1) v(n2) v(ap) v(half) v(xsw.a_t) v(xsw.b_t)
tran 0.5n 14u 0 0.5n uic
let t_last = 0
if length(time) > 1
  let t_last = time[length(time) - 1]
end
if t_last < 14u * 0.999
  echo "error: the transient stopped at $&t_last s, before 14u"
  quit 1
end
let vh = v(half)[0]

* OPENINGS
* The last two openings of each switch before the final reset, once the loops have settled.
* Each step is the held node 20 ns after its switch's NMOS gate falls through half of VDDA
* against 5 ns before.
let t_sa2_1 = -1
let t_sa2_2 = -1
let t_sb2_1 = -1
let t_sb2_2 = -1
meas tran t_sa2_1 when v(xsw.a_t)=$&vh fall=5
meas tran t_sa2_2 when v(xsw.a_t)=$&vh fall=6
meas tran t_sb2_1 when v(xsw.b_t)=$&vh fall=4
meas tran t_sb2_2 when v(xsw.b_t)=$&vh fall=5
if t_sa2_1 < 10u or t_sa2_2 < 12u or t_sb2_1 < 9u or t_sb2_2 < 11u
  echo "error: the switch openings were not found"
  quit 1
end

* Measures keep about seven digits, so the held nodes are read less 1.2 V, in microvolts.
let n1_uv = 1e6 * (v(n1) - 1.2)
let n2_uv = 1e6 * (v(n2) - 1.2)
let t_before = t_sa2_1 - 5n
let t_after = t_sa2_1 + 20n
meas tran ca1_before find n2_uv at=$&t_before
meas tran ca1_after find n2_uv at=$&t_after
let t_before = t_sa2_2 - 5n
let t_after = t_sa2_2 + 20n
meas tran ca2_before find n2_uv at=$&t_before
meas tran ca2_after find n2_uv at=$&t_after
let t_before = t_sb2_1 - 5n
let t_after = t_sb2_1 + 20n
meas tran cb1_before find n1_uv at=$&t_before
meas tran cb1_after find n1_uv at=$&t_after
let t_before = t_sb2_2 - 5n
let t_after = t_sb2_2 + 20n
meas tran cb2_before find n1_uv at=$&t_before
meas tran cb2_after find n1_uv at=$&t_after
let step_ca1_uv = ca1_after - ca1_before
let step_ca2_uv = ca2_after - ca2_before
let step_cb1_uv = cb1_after - cb1_before
let step_cb2_uv = cb2_after - cb2_before
let step_ca_uv = step_ca1_uv
if abs(step_ca2_uv) > abs(step_ca1_uv)
  let step_ca_uv = step_ca2_uv
end
let step_cb_uv = step_cb1_uv
if abs(step_cb2_uv) > abs(step_cb1_uv)
  let step_cb_uv = step_cb2_uv
end

* LEVELS
* Read 5 ns before the last openings, with each switch closed.
let t_level = t_sb2_2 - 5n
meas tran aout_level find v(aout) at=$&t_level
meas tran n1_level find v(n1) at=$&t_level
let t_level = t_sa2_2 - 5n
meas tran n2_level find v(n2) at=$&t_level

echo "step_ca1_uv = $&step_ca1_uv"
echo "step_ca2_uv = $&step_ca2_uv"
echo "step_cb1_uv = $&step_cb1_uv"
echo "step_cb2_uv = $&step_cb2_uv"
echo "step_ca_uv = $&step_ca_uv"
echo "step_cb_uv = $&step_cb_uv"
echo "aout_v = $&aout_level"
echo "n1_v = $&n1_level"
echo "n2_v = $&n2_level"
.endc
.end
