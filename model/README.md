# Real-number model

yerzo_model.sv is the analog macro in its gain-of-10 stage, reduced to four numbers: OUT less VREF,
N1 and N2 less VNR, and the time since PD fell. Each rising edge of the step pin advances it by
STEP_S, and it writes OUT in microvolts. yerzo_cosim.sv puts the sequencer in front of it for
ngspice's d_cosim, built by Verilator through vlnggen.

| Port | Bits | Meaning |
|---|---|---|
| yerzo_model pins | {step, range_q, pd_q, phr, ph} | the sequencer's outputs and the step clock |
| yerzo_model code | 24 | OUT in uV, unsigned |
| yerzo_cosim pins | {step, wake[3:0], range, pd, clk} | the macro's logic pins and the step clock |
| yerzo_cosim outs | {ready, code[23:0]} | READY and OUT |

## Equations

- The stage settles with one pole (TAU_STAGE_S) on G (VIN + Vos1 + alpha1 N1), scaled by the bias,
  which starts BIAS_DELAY_S after PD falls and rises with BIAS_TAU_S. OUT is VREF in power-down.
- A2 sees e = (AP - AN) + Vos2 - alpha2 N2. In phase A, AP sits on INN and N2 settles on its null
  A2 Vos2 / (1 + A2 alpha2). In phase B, AP sits on INP, so AP - AN is VIN less a tenth of OUT,
  and A2 drives N1 through one pole set by CB.
- The poles are chosen so that each null loop crosses unity where the block benches find it
  (TAU_NULL_A_S and TAU_NULL_B_S are one over those angular frequencies, the latter without the
  stage's pole).
- While PHR or PD is high, N1 and N2 sit at VNR.
- Each opening of SA2 or SB2 leaves its step on the node that it held, and each closing after a
  gap the step that A2's drift in the gap put there. The first closing of SA2 after reset takes
  RELEASE_CA_V, because A2 sits on a rail in reset with AP floating.
- Each amplifier's offset moves by CM1_V_PER_V or CM2_V_PER_V times the input common mode, which a
  sine (CM_AMPLITUDE_V, CM_FREQUENCY_HZ, amplitude 0 by default) moves with VREF; OUT follows VREF
  through the stage's pole. doc/model_records.rst uses it for CMRR against frequency.
- In the low-power range every time constant is LP_SLOWDOWN times longer. The block benches run
  the fast range only, so this factor is the bias design's, not a measured one.

## Parameters

benches/model.py (bench `model`) takes every other parameter from block benches on the extracted
core at the corner being run, builds the model with them, and compares its wake-up with wake_fast's
circuit as transistors. The defaults in the sources are its figures at tt.

| Parameter | Bench (benches/model/) | Figure |
|---|---|---|
| ALPHA1, VOS1_V, STAGE_GAIN, STAGE_FEEDBACK, TAU_STAGE_S | phase_a.sp, phase A held, AC from VIN and N1 | N1's and VIN's gain to OUT, OUT at the operating point, the stage's -3 dB frequency |
| A2_GAIN, ALPHA2, VOS2_V, TAU_NULL_A_S | phase_a.sp, AC at N2 and AP | A2's loop gain through N2 at 1 Hz and its unity-gain frequency, N2 over AP, N2 at the operating point |
| TAU_NULL_B_S | phase_b.sp, phase B held, AC at N1 | the null loop's gain at 1 Hz and its unity-gain frequency |
| STEP_CA_V, STEP_CB_V, GAP_CA_V, GAP_CB_V | clocked.sp, the macro clocked from sources | the held nodes 20 ns after the last edges of SA2 and SB2 |
| RELEASE_CA_V | clocked.sp | N2 at the end of the first phase A, carried back to release through A2's own loop |
| BIAS_DELAY_S, BIAS_TAU_S | clocked.sp | VNR at 20% and 80% of its level after PD falls |
| CM1_V_PER_V, CM2_V_PER_V | phase_a.sp, AC of 1 V on VREF and the input together | OUT less VREF over G less the stage's own share, and N2 read as for VOS2 |

## Mismatch sample

The comparison runs on mismatch sample 28, where the extracted core starts at tt with +0.49 mV of
raw offset on A1 and +0.55 mV on A2 (the model bench in the CI run of commit 9696fec; -1.74 and
-1.32 mV on the class-A core), so OUT settles only after PHR release on both sides. ngspice
draws each device's mismatch in the order of the instances, so every bench deck puts the stage
first and the macro after it, as wake_fast does. A deck with the bias first, as the frozen-phase
loop benches have it, gave the same seed a different class-A core (+0.59 mV on A1 instead of
-1.73 mV).

## Results

Settling of OUT less VREF to 0.2 mV, judged on the mean of each clock period, from PD falling at
2.01 us, with PHR released 3.99 us after it, in the model bench of the CI run of commit 9696fec
(extracted core, sample 28). The model settles to 200.00, 199.98 and 200.05 mV at tt, ss_cold
and ff_hot, the transistors to 199.98, 199.96 and 200.02 mV.

| Corner | Model | Transistors | Error |
|---|---|---|---|
| tt | 9.99 us | 9.99 us | 0.0% |
| ss_cold | 9.99 us | 9.99 us | 0.0% |
| ff_hot | 9.99 us | 9.99 us | 0.0% |

tests/faults/model_cb_tenth.patch draws CB at a tenth of its size. The model follows the faster
null loop and the larger steps on CB, but settles one clock period earlier than the transistors at
every corner (7.99 against 9.99 us, -20.0%, in the same CI run), so model_wake fails there.
