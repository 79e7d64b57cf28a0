switch network block testbench
.include corner.inc
.include cells.inc
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREF_HALF half 0 {vdd/2}
VNR vnr 0 1.2

* AMPLIFIER STAND-INS
* A2's output sits 10 mV above VNR behind 5 kohm, so both null nodes must move when their switch closes.
VAOUT aout_src 0 1.21
RAOUT aout_src aout 5k
IAOUT 0 aout dc 0 ac 1
VINP inp_src 0 1.01
RINP inp_src inp 1k
VINN inn_src 0 1.0
RINN inn_src inn 1k
CAP ap 0 200f

* PHASES
* Reset until 2.01 us, then two periods at 500 kHz from phase A, and reset again. PHR falls with
* the first PH edge, as the sequencer releases it on a rising clock edge.
VPHR phr 0 pwl(0 {vdd} 2.01u {vdd} 2.012u 0 7.5u 0 7.502u {vdd})
VPH ph 0 pulse(0 {vdd} 2.01u 2n 2n 998n 2u)

Xsw ph phr inp inn ap aout n1 n2 vnr vdda 0 yerzo_switches

.ic v(n1)=0 v(n2)=0
.nodeset v(xsw.hold)={vdd} v(xsw.hold_b)=0 v(xsw.reset_on)={vdd} v(xsw.phase_a)=0 v(xsw.phase_b)=0
+ v(xsw.a_t)=0 v(xsw.b_t)=0 v(xsw.r_t)={vdd} v(xsw.input_a)=0 v(xsw.input_b)=0 v(xsw.wait_a)={vdd}
+ v(xsw.wait_b)={vdd} v(xsw.sa1_t)=0 v(xsw.sb1_t)=0

.control
save v(aout) v(n1) v(n2) v(half) i(VDDA) v(xsw.a_t) v(xsw.b_t) v(xsw.r_t)
+ v(xsw.sa1_t) v(xsw.sa1_b) v(xsw.sb1_t) v(xsw.sb1_b)

* AOUT CAPACITANCE
* The operating point is the reset state, so SA2 and SB2 are both open.
ac lin 1 1meg 1meg
let c_aout_ff = real(1e15 * imag(1 / v(aout)) / (2 * pi * 1e6))
set c_aout = "$&c_aout_ff"

tran 1n 8u 0 2n
let vh = v(half)[0]

* RESET CHARGE
let t_n1 = -1
let t_n2 = -1
meas tran t_n1 when v(n1)=1.199 rise=1
meas tran t_n2 when v(n2)=1.199 rise=1
let t_reset_us = 1e6 * t_n1
if t_n2 > t_n1
  let t_reset_us = 1e6 * t_n2
end
if t_n1 < 0 or t_n2 < 0
  let t_reset_us = 1e3
end

* NON-OVERLAP GAPS
let t_r_off = -1
let t_a_on = -1
let t_a_off = -1
let t_b_on = -1
let t_b_off = -1
let t_a_on2 = -1
let t_b_off2 = -1
let t_r_on = -1
meas tran t_r_off when v(xsw.r_t)=$&vh fall=1
meas tran t_a_on when v(xsw.a_t)=$&vh rise=1
meas tran t_a_off when v(xsw.a_t)=$&vh fall=1
meas tran t_b_on when v(xsw.b_t)=$&vh rise=1
meas tran t_b_off when v(xsw.b_t)=$&vh fall=1
meas tran t_a_on2 when v(xsw.a_t)=$&vh rise=2
meas tran t_b_off2 when v(xsw.b_t)=$&vh fall=3
meas tran t_r_on when v(xsw.r_t)=$&vh rise=1
let gap_ra_ns = 1e9 * (t_a_on - t_r_off)
let gap_ab_ns = 1e9 * (t_b_on - t_a_off)
let gap_ba_ns = 1e9 * (t_a_on2 - t_b_off)
let gap_br_ns = 1e9 * (t_r_on - t_b_off2)
if t_r_off < 0 or t_a_on < 0 or t_a_off < 0 or t_b_on < 0 or t_b_off < 0 or t_a_on2 < 0 or t_b_off2 < 0 or t_r_on < 0
  let gap_ra_ns = -1
  let gap_ab_ns = -1
  let gap_ba_ns = -1
  let gap_br_ns = -1
end
let gap_ns = gap_ab_ns
if gap_ba_ns < gap_ns
  let gap_ns = gap_ba_ns
end

* INPUT SWITCH ORDER
* SA1 and SB1 must change only after the output switch of the new phase has closed, and never
* conduct together. The overlap figures are the highest level that both NMOS gates reach at once
* and the lowest that both PMOS gates reach at once.
let t_sa1_on = -1
let t_sa1_off = -1
let t_sb1_on = -1
let t_sb1_off = -1
let t_sa1_on2 = -1
meas tran t_sa1_on when v(xsw.sa1_t)=$&vh rise=1
meas tran t_sa1_off when v(xsw.sa1_t)=$&vh fall=1
meas tran t_sb1_on when v(xsw.sb1_t)=$&vh rise=1
meas tran t_sb1_off when v(xsw.sb1_t)=$&vh fall=1
meas tran t_sa1_on2 when v(xsw.sa1_t)=$&vh rise=2
let in_ra_ns = 1e9 * (t_sa1_on - t_a_on)
let out_in_ab_ns = 1e9 * (t_sa1_off - t_b_on)
let gap_in_ab_ns = 1e9 * (t_sb1_on - t_sa1_off)
let out_in_ba_ns = 1e9 * (t_sb1_off - t_a_on2)
let gap_in_ba_ns = 1e9 * (t_sa1_on2 - t_sb1_off)
if t_sa1_on < 0 or t_sa1_off < 0 or t_sb1_on < 0 or t_sb1_off < 0 or t_sa1_on2 < 0
  let in_ra_ns = -1
  let out_in_ab_ns = -1
  let gap_in_ab_ns = -1
  let out_in_ba_ns = -1
  let gap_in_ba_ns = -1
end
let both_n = (v(xsw.sa1_t) + v(xsw.sb1_t) - abs(v(xsw.sa1_t) - v(xsw.sb1_t))) / 2
let both_p = (v(xsw.sa1_b) + v(xsw.sb1_b) + abs(v(xsw.sa1_b) - v(xsw.sb1_b))) / 2
meas tran in_overlap_n_v max both_n from=0.1u to=8u
meas tran in_overlap_p_v min both_p from=0.1u to=8u

* SWITCHES IN RESET
* The highest NMOS gate and the lowest PMOS gate of SA1, SB1, SA2 and SB2 in both resets.
let gate_n = v(xsw.a_t)
let gate_n = (gate_n + v(xsw.b_t) + abs(gate_n - v(xsw.b_t))) / 2
let gate_n = (gate_n + v(xsw.sa1_t) + abs(gate_n - v(xsw.sa1_t))) / 2
let gate_n = (gate_n + v(xsw.sb1_t) + abs(gate_n - v(xsw.sb1_t))) / 2
let gate_p = v(xsw.sa1_b)
let gate_p = (gate_p + v(xsw.sb1_b) - abs(gate_p - v(xsw.sb1_b))) / 2
meas tran reset_n_high1 max gate_n from=0.1u to=1.99u
meas tran reset_n_high2 max gate_n from=7.6u to=8u
meas tran reset_p_low1 min gate_p from=0.1u to=1.99u
meas tran reset_p_low2 min gate_p from=7.6u to=8u
let reset_gate_n_v = reset_n_high1
if reset_n_high2 > reset_n_high1
  let reset_gate_n_v = reset_n_high2
end
let reset_gate_p_v = reset_p_low1
if reset_p_low2 < reset_p_low1
  let reset_gate_p_v = reset_p_low2
end

* CHARGE INJECTION
* Each held node is read just before its switch opens and again halfway through the next phase.
let n1_uv = 1e6 * (v(n1) - 1.2)
let n2_uv = 1e6 * (v(n2) - 1.2)
let va_closed1 = 0
let va_held1 = 1e9
let va_closed2 = 0
let va_held2 = 1e9
let vb_closed1 = 0
let vb_held1 = 1e9
let vb_closed2 = 0
let vb_held2 = 1e9
let vr_closed = 0
let vr_held = 1e9
meas tran va_closed1 find n2_uv at=3.0u
meas tran va_held1 find n2_uv at=3.5u
meas tran va_closed2 find n2_uv at=5.0u
meas tran va_held2 find n2_uv at=5.5u
meas tran vb_closed1 find n1_uv at=4.0u
meas tran vb_held1 find n1_uv at=4.5u
meas tran vb_closed2 find n1_uv at=6.0u
meas tran vb_held2 find n1_uv at=6.5u
meas tran vr_closed find n1_uv at=1.99u
meas tran vr_held find n1_uv at=2.5u
let dq_ca1 = va_held1 - va_closed1
let dq_ca2 = va_held2 - va_closed2
let dq_cb1 = vb_held1 - vb_closed1
let dq_cb2 = vb_held2 - vb_closed2
let dq_ca_uv = dq_ca1
if abs(dq_ca2) > abs(dq_ca1)
  let dq_ca_uv = dq_ca2
end
let dq_cb_uv = dq_cb1
if abs(dq_cb2) > abs(dq_cb1)
  let dq_cb_uv = dq_cb2
end
let dq_cb_reset_uv = vr_held - vr_closed

* SUPPLY CURRENT
* Two whole periods at 500 kHz, so this is the switching current of the fast range.
let idd = 1
meas tran idd avg i(VDDA) from=3.01u to=7.01u
let idd_ua = -1e6 * idd

echo "gap_ns = $&gap_ns"
echo "gap_ab_ns = $&gap_ab_ns"
echo "gap_ba_ns = $&gap_ba_ns"
echo "gap_ra_ns = $&gap_ra_ns"
echo "gap_br_ns = $&gap_br_ns"
echo "in_ra_ns = $&in_ra_ns"
echo "out_in_ab_ns = $&out_in_ab_ns"
echo "gap_in_ab_ns = $&gap_in_ab_ns"
echo "out_in_ba_ns = $&out_in_ba_ns"
echo "gap_in_ba_ns = $&gap_in_ba_ns"
echo "in_overlap_n_v = $&in_overlap_n_v"
echo "in_overlap_p_v = $&in_overlap_p_v"
echo "reset_gate_n_v = $&reset_gate_n_v"
echo "reset_gate_p_v = $&reset_gate_p_v"
echo "dq_ca_uv = $&dq_ca_uv"
echo "dq_cb_uv = $&dq_cb_uv"
echo "dq_cb_reset_uv = $&dq_cb_reset_uv"
echo "t_reset_us = $&t_reset_us"
echo "c_aout_ff = $c_aout"
echo "idd_ua = $&idd_ua"
.endc
.end
