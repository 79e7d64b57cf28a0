Design review
=============

The plan was reviewed before any design work, and a second set of cases was read against it later.
Each finding below has the run that covers it at this stage and that run's result. Figures come from
the schematic, with the sequencer from its RTL in d_cosim except in function_tt.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Charge shared between A2's output node and CA or CB when raw offsets are large (8 mV, alpha 0.1) reaches about 80 uV input-referred.
     - high
     - alpha2 near 3 alpha1 (0.30 against 0.10), input pairs of 200 and 176 um2, AOUT node about 10 fF (A2 3.4 fF, switches 2.2 fF, wiring 4 fF) against the 20 fF allowed.
     - offset_fast at every corner with 5 seeds (signoff run); ``make skew`` runs offset_fast at tt with both input pairs skewed by 8 mV in the same sense (tests/cases/input_skew_8mv.patch on a copy). Result: the main amplifier's offset before release read 7.99 mV and the residual offset -30.2 uV, against 100 uV.
   * - R2
     - Power-down empties CA and CB, and a weak VNR could not refill them before PHR is released.
     - high
     - VNR from an NMOS follower (56/1 um, 10 uA, 262 uS at tt) with unlimited pull-up.
     - wake_fast and wake_lp print N1 and N2 less VNR at PHR release. Result: N1 and N2 less VNR printed as 0 mV in all 18 runs (tt, ss_cold and ff_hot, three seeds, both ranges), against 1 mV.
   * - R3
     - The reference current kept flowing in power-down.
     - high
     - A PMOS series switch opened by PD opens the IREF leg, and the mirror gates are clamped.
     - power_down at ff_hot with IREF fed from a PMOS mirror on VDDA, printing the IREF pin current. Result: 2.45 nA in all, of which 0.009 nA through the IREF pin, against 1 uA.
   * - R4
     - PH kept toggling in power-down.
     - medium
     - PH is CLK gated by PHR in the sequencer.
     - power_down at ff_hot with CLK running at 500 kHz. Result: the same run as R3.
   * - R5
     - WAKE = 8 reached the 20 us limit.
     - high
     - READY counts WAKE periods from PHR release; WAKE = 7 in the fast range and 5 in the low-power range.
     - wake_fast and wake_lp with PD falling 10 ns after a rising CLK edge. Result: in the fast range READY rose 17.99 us after PD in all nine runs and the output settled within 5.7 to 9.4 us; in the low-power range (WAKE = 5) READY rose at 69.99 us with at least 41.2 us after settling.
   * - R6
     - Level shifters not sized for sf, -40 C, VDDD 1.08 V, VDDA 3.6 V; full-swing gates above the 3.3 V rating.
     - high
     - Pull-down W/L 32 times the pull-up's (4.2 times the current at that crossing); full-swing gates at 0.6 um (NMOS) and 0.5 um (PMOS).
     - ``make level-shifter-crossings`` (doc/level_shifter_crossings.rst): every crossing of sf, fs, ss and ff, -40 and 85 C, VDDD 1.08 and 1.32 V, VDDA 3.0 and 3.6 V flips, worst delay 3.89 ns. ``make stress`` (doc/corner_runs.rst): at ff_hot through wake_fast, 151 of 208 sg13_hv devices see more than 3.3 V between two terminals; every full-swing gate is at the rated length or longer. The largest peaks, up to 4.10 V, come from a 0.5 V undershoot of the shifters' internal nodes below VSS as a pull-down turns off; the seven 0.45 um pull-downs see up to 3.76 V gate to drain and 3.67 V drain to source, never above 1.5 V gate to source. Rerun after R9 to R13: level shifter unchanged at every crossing.
   * - R7
     - A RANGE change moved VNR under the stored nulls.
     - high
     - VNR is fed from a leg that RANGE does not switch.
     - ``make range-step``: RANGE falls at 30 us on a settled loop at tt. Result: VNR moved by 0.000 mV (mean over 26 to 30 us against 50 to 60 us). OUT dipped by 68.8 mV and rose by 0.8 mV after the change, while READY was low again; the dip is the amplifiers' own bias transient at the range change and stays open for the next step.
   * - R8
     - The CPU budget covered one run, not the whole sign-off.
     - medium
     - Per-run limits of 2 minutes for an offset or power run, 1 minute for a wake run and 10 minutes for function_tt.
     - One whole ``signoff run`` on 8 cores; the CPU time of each bench is in README.md. Result: 75 runs took 6218 s (104 core-minutes) and the spec check 983 s of wall time, inside the 150 core-minutes. The longest offset_lp run took 154 s and the wake runs up to 69 s, over the 2 minutes and 1 minute allowed a run; function_tt took up to 389 s, inside its 10 minutes. On the extracted core (CI of commit f6fe570): 75 runs took 15635 s (261 core-minutes) and the spec check 2308 s, over the 150 core-minutes; the longest offset run took 402 s and the wake runs 175 s, function_tt 586 s. The extracted netlist's 1371 capacitors make each run about 2.4 times slower; this stays open. After the offset, wake and function_tt decks moved to trapezoidal steps (KLU where it holds), the CI run of commit 71efcc6 used 212 core-minutes in the spec check and took 1850 s, the longest offset run 284 s, the wake runs up to 156 s and function_tt 501 s; doc/ci_time.rst keeps the attempts and the floor.

Cases read against the plan later
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Case
     - Status
   * - 1
     - function_tt runs without mismatch, so its row passes whether the null loop works or not.
     - Signoff gives mismatch models only to rows with two or more samples, so the locked row stays on the nominal models. Two rows of the project's own (function_tt_seeded and function_tt_raw) repeat function_tt on mismatch samples 1 and 2 and print the main amplifier's offset before PHR release. Sample 1 starts from 642 uV, under the 1 mV asked for, and ends at -41.2 uV; sample 2 starts from -1.24 mV and ends at -43.3 uV; that row is a listed miss in signoff/pending. A2's raw offset is not visible at OUT and is not printed yet.
   * - 2
     - The model's wake comparison need not exercise the null loop if neither side has a raw offset.
     - Not built yet. The model and model_wake are pending. Its rule: the transistor wake-up runs on a fixed-seed mismatch sample with raw offsets of a few millivolts, the offsets measured in the block benches are passed to the model, and settling must end after PHR release.
   * - 3
     - The CI corners hide the worst case for speed (ff at 85 C with large capacitors).
     - ``make block-crossings`` runs the block benches of A1, A2, the switches and the bias at six crossings, among them ff, 85 C, 3.0 V with slow passives (doc/block_crossings.rst). Nothing missed. The lowest fast-range GBW of A1 is 5.59 MHz at that crossing, against 5 MHz.

Findings of the review of the whole circuit at tt
-------------------------------------------------

These five came from reading the first landing block by block and from a record of offset_fast at
tt (2 ns steps from 26 to 28 us). Figures before and after are from the schematic unless a row
names the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R9
     - A2 ran open-loop through 34 ns non-overlap gaps. The switch charge on the floating AP made
       AOUT slew by about 0.3 V, and the closing output switch dumped it onto CB and CA: -40 uV of
       systematic offset in the fast range.
     - high
     - The three RC delay lines are gone. The non-overlap NOR pair takes its feedback from the
       output switches' own gate drivers, so the gap is the gate delays alone (0.40 to 1.01 ns
       at tt, ss 3.0 V -40 C and ff 3.6 V 85 C). SA1 and SB1 are latched so they change only
       once the new output switch has closed, so the charge on AP arrives while A2 drives CA or
       CB in a closed loop.
     - benches/gap_record.sp at tt (design/blockrun.py --system): gap 33.91 to 0.54 ns; AOUT
       excursion in the gap -263.9 and -305.1 mV to -127.3 and -136.7 mV; N1 step at SB2's
       closing -279.5 to -42.3 uV, N2 at SA2's -279.8 to -45.2 uV. offset_fast on 5 samples went
       from -43.9 to -39.8 uV (tt) to -14.1 to -8.8 uV over tt, ss_cold and ff_hot, met at the
       first of the three attempts allowed. AOUT still moves by about 130 mV in the gap: the
       gate edges couple onto the floating node. On the extracted core the residual read +1.0 to
       +29.6 uV (fast) and +9.1 to +31.8 uV (low power), missing the stretch at ff_hot. Second
       attempt: the model, run with the parameters measured at tt on sample 28, put +26 uV of its
       +11.5 uV on SA2's net step on CA as it opens (-85 uV, carried by alpha2), -10 uV on SB2's
       step on CB and -3 uV on the gap terms. SA2's NMOS dummy went from half to three quarters of
       the switch. offset_fast on samples 1 and 2 then read -5.4 to -2.0 uV (tt), -9.1 to -6.2 uV
       (ss_cold) and +0.2 to +4.4 uV (ff_hot), offset_lp -0.7 to +6.5 uV. The whole run's figures
       are in README.md.
   * - R10
     - Each NMOS dummy turned on one inverter delay before its main NMOS turned off, so it drew
       its charge through the closed switch.
     - medium
     - Every NMOS dummy takes a third inverter after its main gate (A_D, B_D, R_D, SA1_D, SB1_D).
     - benches/blocks/switches_a2_tb.sp, A2 driving AOUT through the real switches at tt: the step
       at each opening rose from +21.7 to +35.7 uV on CA and from +24.3 to +37.1 uV on CB, since
       the dummy now takes its charge from the held node. The offset rows above include it.
   * - R11
     - A1's null pair ran at gm/ID 12 against its input pair's 17, so alpha1 moved from 0.102 to
       0.117 with RANGE, and CB's null was 15% wrong after a change.
     - medium
     - The null pair is one input-pair finger (20/1 um, in two 10 um halves) on a tenth of the
       input tail, at the input pair's current density.
     - benches/blocks/main_amp_ac.sp and main_amp_ac_lp.sp at tt: alpha1 0.1022 and 0.1175
       before, 0.1004 and 0.1003 after. ``make range-step`` on mismatch sample 2 (schematic):
       OUT's error against its final value 0.215 mV before the change and -5.57 mV over 40 to
       42 us after it with the old pair; 0.365 mV and -5.45 mV with the new one. The error after
       the change is the bias transient of the range change (a 70 mV dip at OUT, READY low from
       36.0 to 50.0 us), which hides the null error in both.
   * - R12
     - The wake band was 0.1% of OUT's level, 120 uV at the input, wider than the offset limit.
     - medium
     - measure/wake.py judges OUT less VREF on the mean of each clock period (periods from the
       record's CLK edges) against 0.1% of the final signal, 0.2 mV at OUT.
     - tests/test_wake.py (38 cases); wake_fast and wake_lp at tt on samples 1 to 3: settling
       7.53, 9.38, 8.08 us before and 9.99, 11.99, 9.99 us after in the fast range, READY at
       17.99 us in both; 28.2 to 29.3 us before and 29.99 us after in the low-power range.
   * - R13
     - A loop with the wrong sign could pass its phase-margin row.
     - medium
     - Every loop bench prints loop_re_lf, the real part of its loop gain at its lowest
       frequency, and six rows of the project's own hold it at 1 or more at every corner. A bench
       with no unity crossing prints an error, which voids the run.
     - Six loop benches at tt, ss_cold and ff_hot: loop_re_lf from 1794 (nullloop_fast, ff_hot)
       up. With A1's inputs swapped on a scratch copy loop_lp read -2155 with a 252.9 degree
       margin, which the sign row fails; with a null pair's gates swapped the loops collapsed to
       +6e-9 to +6e-8, which the bound of 1 fails.

Findings of the review of the built macro
-----------------------------------------

These seven came from reading the landed macro as a whole and from offset_fast's deck at tt on the
extracted core, on the extracted core less one coupling capacitor, and on the schematic, each
with 1 and 10 kohm of source. R14, R16, R17 and R19 belong to later steps and have no run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R14
     - Wake settling is dated at whole clock periods, so model_wake resolves one period (17 to
       20% of the settling time) against its 15% limit.
     - medium
     - The band crossing is to be interpolated on the logarithm of each period's error.
     - Not run yet; open.
   * - R15
     - The class-A output stage lifts OUT only about 0.39 V above VREF into the rated load in the
       low-power range, and no bench loads it.
     - high
     - A1's output is now the floating class-AB stage of "Design of a Low Noise Preamplifier"
       (section 2.3): X1 drives the NMOS output directly and the PMOS output through a floating
       pair, and two diode stacks, each a copy of an output unit and of a floating device, set
       the quiescent current at a tenth of their ratio (100 uA fast, 25 uA low power, from VBP).
       The PMOS output sources about 190 uA at VREF + 1.5 V in the low-power range, where the
       class-A source stopped at 43 uA. The rows swing_high/low and pm_swing_high/low hold the
       gain-of-10 stage within 0.1% at VREF + 1.5 V and VREF - 0.5 V and the unity-feedback
       margin at both ends, in both ranges at every corner (benches/swing_fast.sp, swing_lp.sp,
       phases frozen after a phase A point that nulls A2).
     - A1 alone (design/blockrun.py, schematic, 10 kohm and 10 pF): 111 uA quiescent and 81.5
       deg at tt; at ss_cold in the low-power range OUT reaches 2.499 V with 186 uA from the
       PMOS output. swing_lp at ss_cold on the extracted core (signoff sim): +0.0034% and
       -0.0113%, 88.0 and 71.8 deg. offset_fast at tt with 1 kohm: -0.79 uV on the schematic,
       +1.9 uV extracted. CI run of commit 9696fec (extracted, tt, ss_cold and ff_hot): the gain
       errors lie within -0.0117% and +0.0039% in both ranges, the margins at the two ends between
       64.1 and 95.5 deg; idd_fast 0.295 mA and idd_lp 0.1039 mA at tt; idd_pd 2.9 nA at ff_hot,
       after the floating pair's gates were switched to the rails in power-down (0.70 uA before,
       doc/failures.rst). Met at the first attempt; the power-down leak was a second fix.
   * - R16
     - A RANGE change on a live loop kicks OUT by 68.8 mV and re-arms READY before any run shows
       that OUT has settled.
     - high
     - The sequencer is to hold both output switches through the bias transient and count READY
       from the re-null.
     - Not run yet; open.
   * - R17
     - PD is the sequencer's only reset, so READY can power up high with PD low.
     - medium
     - The datasheet's pin table asks for PD at 1 until VDDA and VDDD are up.
     - No bench. The reset test starts with PD high.
   * - R18
     - The level shifters kick their internal nodes 0.5 V below VSS at every edge, so gates see
       up to 4.10 V.
     - high
     - Cascodes (gate at VDDD, 0.6 um) on the pull-downs, cross-coupled NMOS keepers on the
       nodes, narrower pull-ups and wider output buffers; IN_B runs between the node tracks and
       PD_HB's vertical moved 1.5 um away from PD_H (doc/failures.rst). The row
       shifter_over_vdda holds the peak at VDDA + 0.1 V and shifter_margin the margin at 2.
     - level_shifters bench on the extracted core in the CI run of commit 5e5ea11: 0.0563 V over
       VDDA at tt, 0.0298 V at ss_cold, 0.0856 V at ff_hot, margin 5.56, 3.41 and 7.55. ``make level-shifter-crossings``
       (schematic): 32 crossings pass, least margin 2.37, worst delay 7.51 ns, at most 0.055 V
       over VDDA. ``make stress`` (schematic, ff_hot): shifter devices at most 3.664 V, 151 of
       224 devices above 3.3 V, the largest 3.918 V in the switch block.
   * - R19
     - The model's CMRR is about 50 dB better than the transistors'.
     - medium
     - The model is to take its charge steps at 0.5 and 1.5 V of common mode.
     - Not run yet; open.
   * - R20
     - The drawn core coupled ph_h 12.2 fF into INP, so the offset depended on the source
       impedance (+106.4 uV at tt with 10 kohm) and the extracted figures rested on a coupling
       that hid a systematic -33 uV of the schematic.
     - high
     - The switch block's channels put a VSS shield track between the analog and logic tracks,
       only the analog nets take links, and N1, N2 and AP leave each row by one drop between VSS
       shields. The -33 uV was SA2's step on CA (+106 uV at each opening, carried by alpha2); both
       dummies of SA2 and SB2 were resized on the switch testbench with A2 driving AOUT (NMOS
       0.5 um, PMOS 2.1 um). SA1 and SB1 got half-size dummies on INP and INN as well, which took
       OUT's spikes from 2.5 mV to 0.1 mV peak to peak. The offset decks drive INP through
       10 kohm; rows of the project's own hold 1 kohm on the nominal models, and OUT's peak to
       peak at most 1 mV.
     - ``make coupling`` on the final layout: every logic line and floating piece at most 0.76 fF
       to INP and 0.70 fF to INN (12.21 fF before). A record of offset_fast's deck at tt with
       10 kohm at 2 ns steps over 22 to 42 us: schematic -1.04 uV, extracted +0.31 uV, OUT 0.15
       and 0.13 mV peak to peak (before: -36.2 uV, +106.4 uV and 24 mV). CI run of commit
       5e5ea11, extracted, 10 kohm: offset_fast -2.36 to +6.5 uV and offset_lp +1.6 to +9.6 uV
       over 3 corners x 5 samples, OUT at most 0.218 and 0.084 mV peak to peak; with 1 kohm on
       the nominal models at most +5.3 and +7.2 uV. Met at the first attempt.
