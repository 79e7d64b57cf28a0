Yerzo bias start-up and the held nodes' steps at the output switches, clocked macro, fast range
* Run by benches/model.py, with the sequencer's outputs from sources.
.param vin=20m range_level=1
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc

* SEQUENCER OUTPUTS
* The sequencer's timing for PD falling at 2.01 us: PHR falls, and phase A begins, at the CLK edge
* at 6 us.
Vseq_pd seq_pd 0 PWL(0 0 0.5u {vddd} 2.01u {vddd} 2.0101u 0)
Vseq_phr seq_phr 0 PWL(0 0 0.5u {vddd} 6u {vddd} 6.0001u 0)
Vseq_ph seq_ph 0 PULSE(0 {vddd} 6u 100p 100p 1u 2u)
Vseq_range seq_range 0 PWL(0 0 0.5u {range_level*vddd})
Vseq_ready seq_ready 0 0

* MACRO
* In the order of wake_fast, so that the core gets the same mismatch draws.
Xmacro inp inn out iref seq_ph seq_phr seq_pd seq_range seq_ready ready vdda vddd 0 yerzo_analog

.control
save v(vdda) v(seq_pd) v(xmacro.vnr) v(xmacro.xcore.n1) v(xmacro.xcore.n2) v(xmacro.xcore.aout)
+ v(xmacro.xcore.xswitches.a_t) v(xmacro.xcore.xswitches.b_t)
tran 2n 13.5u 0 10n uic
let t_last = 0
if length(time) > 1
  let t_last = time[length(time) - 1]
end
if t_last < 13.5u * 0.999
  echo "error: the transient stopped at $&t_last s, before 13.5u"
  quit 1
end

* BIAS START-UP
* VNR from PD falling, as a delay and one time constant fitted through 20% and 80% of its level
* just before release. VNR also bumps up while the supplies ramp, so the crossings are searched
* from PD falling on.
meas tran t_pd when v(seq_pd)=0.5 fall=1
meas tran vnr_final avg v(xmacro.vnr) from=5.5u to=5.95u
let vnr_20 = 0.2 * vnr_final
let vnr_80 = 0.8 * vnr_final
meas tran t_20 when v(xmacro.vnr)=$&vnr_20 rise=1 td=$&t_pd
meas tran t_80 when v(xmacro.vnr)=$&vnr_80 rise=1 td=$&t_pd
let bias_tau = (t_80 - t_20) / ln(4)
let bias_delay = t_20 - t_pd - bias_tau * ln(1.25)

* SWITCH EDGES
* A switch counts as open once its NMOS gate falls through half of VDDA. The edges are searched
* from half a phase before each, since the gates can glitch while the supplies ramp. The steps come
* from the last edges before the run ends: SB2 opens at 12 us, where SA2 closes, and SA2 opens at
* 13 us, where SB2 closes.
let vh = v(vdda)[length(time) - 1] / 2
let t_sb2_open = -1
let t_sa2_close = -1
let t_sa2_open = -1
let t_sb2_close = -1
meas tran t_sb2_open when v(xmacro.xcore.xswitches.b_t)=$&vh fall=1 td=11.5u
meas tran t_sa2_close when v(xmacro.xcore.xswitches.a_t)=$&vh rise=1 td=11.5u
meas tran t_sa2_open when v(xmacro.xcore.xswitches.a_t)=$&vh fall=1 td=12.5u
meas tran t_sb2_close when v(xmacro.xcore.xswitches.b_t)=$&vh rise=1 td=12.5u
let t_release = -1
let t_first_open = -1
meas tran t_release when v(xmacro.xcore.xswitches.a_t)=$&vh rise=1 td=5.5u
meas tran t_first_open when v(xmacro.xcore.xswitches.a_t)=$&vh fall=1 td=6.5u
if t_release < 5.5u or t_release > 6.1u or t_first_open < 6.5u or t_first_open > 7.1u
  echo "error: the first phase A was not found"
  quit 1
end
if t_sb2_open < 11.5u or t_sa2_close < t_sb2_open or t_sa2_close > 12.1u or t_sa2_open < 12.5u or t_sb2_close < t_sa2_open or t_sb2_close > 13.1u
  echo "error: the switch edges were not found in order"
  quit 1
end

* STEPS ON THE HELD NODES
* Measures keep about seven digits, so the held nodes are read less VNR's level, in microvolts.
* The nodes ring for about 15 ns after each edge, so each is read 20 ns later. Each opening step is
* the node then against 5 ns before its switch opens. Each closing step is the node then against
* the moment that the other switch opened, so it holds what A2's drift in the gap and AOUT's
* charge put on it.
let n1_uv = 1e6 * (v(xmacro.xcore.n1) - vnr_final)
let n2_uv = 1e6 * (v(xmacro.xcore.n2) - vnr_final)
let aout_mv = 1e3 * (v(xmacro.xcore.aout) - vnr_final)
let t_at = t_sa2_open - 5n
meas tran n2_before_open find n2_uv at=$&t_at
let t_at = t_sa2_open + 20n
meas tran n2_after_open find n2_uv at=$&t_at
let t_at = t_sb2_open - 5n
meas tran n1_before_open find n1_uv at=$&t_at
let t_at = t_sb2_open + 20n
meas tran n1_after_open find n1_uv at=$&t_at
meas tran n2_before_close find n2_uv at=$&t_sb2_open
let t_at = t_sa2_close + 20n
meas tran n2_after_close find n2_uv at=$&t_at
meas tran n1_before_close find n1_uv at=$&t_sa2_open
let t_at = t_sb2_close + 20n
meas tran n1_after_close find n1_uv at=$&t_at
meas tran aout_ba_open find aout_mv at=$&t_sb2_open
meas tran aout_ba_close find aout_mv at=$&t_sa2_close
meas tran aout_ab_open find aout_mv at=$&t_sa2_open
meas tran aout_ab_close find aout_mv at=$&t_sb2_close

* FIRST PHASE A
* In reset A2 sits on a rail with AP floating, and the first closing of SA2 after release throws
* N2 far from its null. What is left of that at the end of the first phase A is read 5 ns before
* SA2 opens.
let t_at = t_first_open - 5n
meas tran n2_first find n2_uv at=$&t_at
let n2_first = n2_first * 1e-6
let first_phase_a = t_at - t_release

let step_ca = (n2_after_open - n2_before_open) * 1e-6
let step_cb = (n1_after_open - n1_before_open) * 1e-6
let gap_ca = (n2_after_close - n2_before_close) * 1e-6
let gap_cb = (n1_after_close - n1_before_close) * 1e-6
let gap_ba_ns = (t_sa2_close - t_sb2_open) * 1e9
let gap_ab_ns = (t_sb2_close - t_sa2_open) * 1e9
let drift_ba_mv = aout_ba_close - aout_ba_open
let drift_ab_mv = aout_ab_close - aout_ab_open
echo "bias_delay_s = $&bias_delay"
echo "bias_tau_s = $&bias_tau"
echo "vnr_v = $&vnr_final"
echo "n2_first_v = $&n2_first"
echo "first_phase_a_s = $&first_phase_a"
echo "step_ca_v = $&step_ca"
echo "step_cb_v = $&step_cb"
echo "gap_ca_v = $&gap_ca"
echo "gap_cb_v = $&gap_cb"
echo "gap_ba_ns = $&gap_ba_ns"
echo "gap_ab_ns = $&gap_ab_ns"
echo "aout_drift_ba_mv = $&drift_ba_mv"
echo "aout_drift_ab_mv = $&drift_ab_mv"
.endc
.end
