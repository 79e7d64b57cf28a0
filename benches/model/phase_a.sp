Yerzo null ratios, raw offsets, stage and A2's own loop, phase A held, fast range
* Run by benches/model.py, which cuts the gates on N1, N2 and AP and adds N1 N1_CUT N2 N2_CUT AP
* AP_CUT to the ports of the core and of the macro.
.param vin=0 range_level=1
.include $ROOT/benches/include/supplies_dc.inc
.include $ROOT/benches/include/stage.inc

* SEQUENCER OUTPUTS, PHASE A
Vseq_ph seq_ph 0 {vddd}
Vseq_phr seq_phr 0 0
Vseq_pd seq_pd 0 0
Vseq_range seq_range 0 {range_level*vddd}
Vseq_ready seq_ready 0 0

* MACRO
* ngspice draws each device's mismatch in the order of the instances, so the stage comes first and
* the macro next, as in wake_fast, and the core gets the same sample as in the wake-up.
Xmacro inp inn out iref seq_ph seq_phr seq_pd seq_range seq_ready ready vdda vddd 0
+ n1_sw n1_amp n2_sw n2_amp ap_sw ap_amp yerzo_analog

* INJECTIONS
* Each is a series source between a switch side and the gates cut from it, with no AC until the
* analysis that uses it. N1 is held at VNR through 1 Mohm, since in phase A only off switches reach
* it, so its gates sit at VNR and OUT shows A1's raw offset alone.
Vinject_n1 n1_amp n1_sw DC 0 AC 0
Rhold_n1 n1_sw xmacro.vnr 1meg
Vinject_n2 n2_amp n2_sw DC 0 AC 0
Vinject_ap ap_amp ap_sw DC 0 AC 0

* SOLVER
* KLU with a 1 Tohm shunt on every node, and each level shifter's two nodes held at their levels
* through 10 kohm, as nodeset_shifters.inc does for the frozen-phase benches: the cross-coupled
* keepers make each shifter a latch that the stepping may flip. On the extracted core with the
* class-AB stage, KLU alone failed every stepping method at tt, the default solver with the shunt
* failed at ss_cold and ff_hot, and ngspice's transient fallback left N1 0.44 V below VNR, which
* saturated A1's null pair (doc/failures.rst). The shunt moves no node held through 1 Mohm by more
* than a microvolt, and a hold carries no current once its node sits at its level.
.option rshunt=1e12 klu
Rhold_ph_set xmacro.xcore.xshift_ph.node_set 0 10k
Rhold_ph_reset xmacro.xcore.xshift_ph.node_reset vdda 10k
Rhold_phr_set xmacro.xcore.xshift_phr.node_set vdda 10k
Rhold_phr_reset xmacro.xcore.xshift_phr.node_reset 0 10k
Rhold_pd_set xmacro.xcore.xshift_pd.node_set vdda 10k
Rhold_pd_reset xmacro.xcore.xshift_pd.node_reset 0 10k
Ehold_range_high hold_range_high 0 vdda 0 {1-range_level}
Ehold_range_low hold_range_low 0 vdda 0 {range_level}
Rhold_range_set xmacro.xcore.xshift_range.node_set hold_range_high 10k
Rhold_range_reset xmacro.xcore.xshift_range.node_reset hold_range_low 10k
.nodeset v(out)=1.0 v(inn)=1.0 v(inp)=1.0 v(xmacro.xcore.aout)=1.2
.nodeset v(n1_sw)=1.2 v(n1_amp)=1.2 v(n2_sw)=1.2 v(n2_amp)=1.2 v(ap_sw)=1.0 v(ap_amp)=1.0

.control
op
let out_op = v(out) - v(vref)
let n2_op = v(n2_sw) - v(xmacro.vnr)
echo "out_op_v = $&out_op"
echo "n2_op_v = $&n2_op"

* STAGE, FROM VIN
alter @vin_signal[acmag]=1
ac dec 20 1 100meg
let gain = v(out)
let gain_db = db(gain)
let stage_gain = real(gain[0])
let stage_feedback = real(v(inn)[0] / gain[0])
let level_3db = db(stage_gain) - 3
let f_stage = 0
meas ac f_stage when gain_db=$&level_3db fall=1
echo "stage_gain = $&stage_gain"
echo "stage_feedback = $&stage_feedback"
echo "f_stage_hz = $&f_stage"
alter @vin_signal[acmag]=0

* A1'S NULL INPUT
alter @vinject_n1[acmag]=1
ac dec 1 1 10
let out_n1 = real(v(out)[0])
echo "out_from_n1 = $&out_n1"
alter @vinject_n1[acmag]=0

* A2'S OWN LOOP THROUGH N2 AND CA
* A2 inverts from N2 to AOUT, so in negative feedback -v(n2_sw)/v(n2_amp) is positive at 1 Hz.
alter @vinject_n2[acmag]=1
ac dec 20 1 100meg
let loop = -v(n2_sw) / v(n2_amp)
let loop_db = db(loop)
let loop_a = real(loop[0])
let f_unity_a = 0
meas ac f_unity_a when loop_db=0 fall=1
echo "loop_a = $&loop_a"
echo "f_unity_a_hz = $&f_unity_a"
alter @vinject_n2[acmag]=0

* A2'S INPUT
* The loop through N2 stays closed, so N2 over the input is A2 / (1 + loop_a) at 1 Hz.
alter @vinject_ap[acmag]=1
ac dec 1 1 10
let n2_ap = real(v(n2_sw)[0])
echo "n2_from_ap = $&n2_ap"
alter @vinject_ap[acmag]=0

* COMMON MODE
* VREF carries the input with it through Vin_signal, so both amplifiers see the common mode at
* both inputs. OUT less VREF and N2 less VNR are read as for the offsets.
alter @vref[acmag]=1
ac dec 1 1 10
let out_cm = real(v(out)[0] - v(vref)[0])
let n2_cm = real(v(n2_sw)[0] - v(xmacro.vnr)[0])
echo "out_from_cm = $&out_cm"
echo "n2_from_cm = $&n2_cm"
.endc
.end
