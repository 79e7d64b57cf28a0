Yerzo datasheet
===============

Yerzo is an auto-zeroed precision operational amplifier, delivered as a hard macro in IHP SG13G2
(sg13_hv MOS on 3.0 to 3.6 V, -40 to 85 C). It closes the automatic-power-control loop of an
optical transmitter: the laser's monitor-photodiode current, turned into a voltage, is held
against a reference, and the amplifier's offset is the loop's error. Yerzo holds that error
within 100 uV untrimmed at every corner, and wakes from power-down to a settled output in under
20 us, with a READY output that the chip's logic can wait on.

It uses the ICL7650 nulling-amplifier scheme. A main amplifier A1 (two-stage Miller, with a
floating class-AB output stage) amplifies the input at all times. A nulling amplifier A2 (folded
cascode) alternates between two phases: in phase A it shorts its inputs and stores its own
offset on CA through its null input N2; in phase B it amplifies A1's input error and drives A1's
null input N1, which CB holds through the next phase A. A 1.2 V sequencer in sg13g2_stdcell
makes the phases from the clock, holds the null nodes in reset after power-down, and raises READY
a programmed number of clock periods after the reset is released.

.. image:: layout.png
   :width: 360

Pins
----

=========  ===============  ================================================================================
Pin        Domain           Function
=========  ===============  ================================================================================
VDDA, VSS  3.0 to 3.6 V     analog supply and the common ground
VDDD       1.08 to 1.32 V   sequencer and pin-logic supply
INP, INN   0.5 to 1.5 V     non-inverting and inverting inputs
OUT        VDDA             output, 0.5 to 2.5 V into 10 pF and 10 kohm; high impedance in power-down
IREF       VDDA             reference current, 10 uA into the pin from a current source on VDDA
CLK        VDDD             500 kHz in the fast range, 100 kHz in the low-power range, 40 to 60% duty cycle
PD         VDDD             1 powers the macro down. PD is the sequencer's only reset, so it must be held
                            at 1 until VDDA and VDDD are up.
RANGE      VDDD             1 selects the fast range, 0 the low-power range
WAKE[3:0]  VDDD             clock periods from the release of the null reset to READY
READY      VDDD             1 once WAKE clock periods have passed since the null reset's release or a
                            RANGE change. It is counted, not taken from OUT, so it does not fall when
                            the output is driven into overload.
=========  ===============  ================================================================================

Operating conditions
--------------------

=============================  =====================================================
Condition                      Range
=============================  =====================================================
VDDA                           3.0 to 3.6 V
VDDD                           1.08 to 1.32 V
Junction temperature           -40 to 85 C
Input common mode              0.5 to 1.5 V
Load                           10 pF in parallel with 10 kohm, returned to VREF
VREF, the stage's reference    1.0 V in every bench
Output swing                   0.5 to 2.5 V (VREF - 0.5 V to VREF + 1.5 V) into that load
Closed-loop noise gain         1 to 20 (see the null-loop margin below)
CLK, fast range                500 kHz, WAKE = 7
CLK, low-power range           100 kHz, WAKE = 5
=============================  =====================================================

The reset of the null nodes is released on the second rising CLK edge after PD falls, and READY
rises exactly WAKE clock periods later. A RANGE change clears READY and counts again. The values
of WAKE above are the smallest that leave a whole clock period between settling and READY at
every corner.

How the figures were made
-------------------------

Every figure names its source:

- extracted: the drawn core (A1, A2, the switch block with CA and CB, the four level shifters)
  simulated from its extracted netlist (Magic, capacitance only, through signoff), with the
  bias block, the kit's buffers and, where it runs as transistors, the sequencer's kit cells
  from their SPICE netlists;
- schematic: the hand-written SPICE of every block;
- model: the real-number model (model/yerzo_model.sv) in ngspice's d_cosim through Verilator,
  with its parameters simulated on the extracted core at the same corner.

Unless a row says otherwise, CI figures come from the whole ``signoff run signoff/yerzo.toml``
of a clean clone on 2026-12-25 (.ci/run, commit 9696fec). Corners: tt is
3.3 V, 27 C, VDDD 1.2 V; ss_cold is ss, 3.0 V, -40 C, VDDD 1.08 V, passives wcs; ff_hot is ff,
3.6 V, 85 C, VDDD 1.32 V, passives bcs. Mismatch samples are signoff's fixed seeds.

The curves are drawn by committed scripts, and no waveform is kept: datasheet_wake.png and
datasheet_loop.png by design/datasheet_plots.py from the records that the CI run of commit
9696fec wrote in wake_fast (tt, sample 1) and loop_fast (tt); datasheet_null_loop.png
by the same script from ``make null-loop-gains``; mismatch_histogram.png by
design/runs/mc_report.py; model_cmrr.png and model_ripple.png by model/records.py;
ripple_record.png by design/runs/ripple_record.py; layout.png by layout/picture.py.

Electrical characteristics
--------------------------

Each limit is the specification's; rows marked (own) are the project's own. Worst values over
the runs named; the spread follows in brackets.

Offset and wake-up
~~~~~~~~~~~~~~~~~~

======================================  =============  ===============================  ========================================  =========
Figure                                  Limit          Value                            Runs                                      Source
======================================  =============  ===============================  ========================================  =========
Residual input offset, fast range       within 100 uV  +10.3 uV (-0.41 to +10.3)        offset_fast, 3 corners x 5 samples        extracted
Residual input offset, low power        within 100 uV  +10.0 uV (+2.5 to +10.0)         offset_lp, 3 corners x 5 samples          extracted
Offset stretch goal, both ranges        within 20 uV   met (worst +10.3 and +10.0 uV)   as above                                  extracted
Offset with 1 kohm at INP (own)         within 100 uV  +6.0 uV fast, +7.5 uV low power  offset decks, 3 corners, nominal models   extracted
OUT peak to peak, offset window (own)   at most 1 mV   0.199 mV fast, 0.071 mV low      offset decks, 3 corners x 5 samples       extracted
Offset, sequencer as transistors        within 100 uV  +0.9 uV                          function_tt, tt                           extracted
Same on mismatch samples (own)          within 100 uV  +5.2 uV (+5.2, +1.6)             function_tt, tt samples 1 and 2           extracted
Settling after PD, fast range           20 us          11.99 us (5.99 to 11.99)         wake_fast, 3 corners x 3 samples          extracted
PD to READY, fast range                 20 us          17.99 us                         wake_fast, every run                      extracted
READY after settling, fast              at least 0     6.00 us                          wake_fast                                 extracted
READY after settling, low power         at least 0     30.0 us                          wake_lp, 3 corners x 3 samples            extracted
PD to READY, low power (stretch)        80 us          69.99 us                         wake_lp, every run                        extracted
======================================  =============  ===============================  ========================================  =========

The offset decks drive INP through 10 kohm, the sense network of a power-control loop, INN sees
the stage's 10 and 90 kohm, and each input pin carries 1 pF to ground for its routing. OUT's
peak-to-peak figures hold with that 1 pF. The input switches' edges leave about 0.8 fC on INP and
on INN alike at each phase change, which A1 rejects as common mode, and the pin capacitance
filters these kicks before they reach OUT, so OUT's spikes grow when the pins carry less. With 1
kohm at INP the two pins' time constants differ, so OUT spans more (0.48 to 0.57 mV fast, 0.13 to
0.17 mV low power, in the 1 kohm runs of the CI run of commit 5e5ea11, before the class-AB stage).
In that run INN spanned 2.8 to 4.2 mV peak to peak in every run, from those same kicks.

Settling is judged on OUT less VREF, the 200 mV output signal of a 20 mV input, on the mean of
each clock period, against 0.1% of its final value (0.2 mV at OUT, 20 uV at the input). The
clock ripple at OUT is larger than that band, so a sample-by-sample test would never settle.

The rows above come from the CI run of commit 9696fec on the current core, with the redrawn
switch block, the cascoded level shifters and the class-AB output stage (doc/failures.rst). The
runs outside CI that follow were made on the earlier core, with 1 kohm at INP, and have not been repeated on this one: on 30
samples at tt the fast range's residual was -3.2 uV mean, 1.6 uV sigma, -5.8 uV worst, from raw
offsets of 870 uV sigma in A1 and 730 uV in A2, and the low-power range's +1.9 uV mean, 1.0 uV
sigma, +4.5 uV worst (doc/mismatch.rst). In doc/corner_runs.rst the residual moved by at most
3.7 uV between input common modes of 0.5 and 1.5 V and by at most 4.1 uV between clock duty
cycles of 40 and 60%, at ss_cold and ff_hot, and READY never came before settling for PD falling
at any of eight phases of the clock.

.. image:: mismatch_histogram.png
   :width: 300

.. image:: datasheet_wake.png
   :width: 480

Speed and stability
~~~~~~~~~~~~~~~~~~~

===========================================  ============  ===============================  ============  ==========
Figure                                       Limit         Value                            Runs          Source
===========================================  ============  ===============================  ============  ==========
Unity-gain frequency, fast range             at least 5    6.86 MHz (6.86 to 8.06)          loop_fast     extracted
Phase margin, fast range                     at least 55   74.1 deg (74.1 to 84.3)          loop_fast     extracted
Phase margin, low-power range                at least 55   72.6 deg (72.6 to 75.0)          loop_lp       extracted
A2's own loop through N2 and CA, margin      at least 55   85.4 deg fast, 86.7 deg low      azloop_*      extracted
Null loop through N1 and CB, margin          at least 55   74.2 deg fast, 71.9 deg low      nullloop_*    extracted
Loop signs at the lowest frequency (own)     at least 1    3.0e6, 5362, 1781                the above     extracted
Capacitance on A2's output AOUT, reset       at most 20    14.57 fF (13.83 to 14.57)        aout_cap      extracted
===========================================  ============  ===============================  ============  ==========

The main loop is measured in unity feedback with phase B frozen (A2 driving N1), into 10 pF
in parallel with 10 kohm. Each loop is the worst of tt, ss_cold and ff_hot. loop_fast and
loop_lp drive INP through 1 kohm, with no capacitance on the pin. The margin falls as the source
resistance at INP rises, because the input pair's gate capacitance behind that resistance adds
lag at crossover. For a loop closed through a 10 kohm sense network, the margins of the swing
rows (Output swing, below) apply, since they are taken with 10 kohm and 1 pF at INP.

.. image:: datasheet_loop.png
   :width: 480

The null loop passes through the stage's closed-loop bandwidth, so its margin falls as the noise
gain rises. ``make null-loop-gains`` sweeps the noise gain of the stage with ideal resistors
beside its rppd network (extracted core, 3 corners, both ranges; run of 2026-12-25 on the
class-AB A1). 55 degrees hold up to a noise gain of 20 at every corner and in both ranges (worst
60.3 deg at 20.8, low-power range, ss_cold). At 30 the low-power range falls to 52.4 to 53.8 deg
and the fast range to 55.2 deg at ss_cold, and at 100 they lie between 33.0 and 36.4 deg.

.. image:: datasheet_null_loop.png
   :width: 480

Output swing
~~~~~~~~~~~~

A1's output stage is a floating class-AB stage ("Design of a Low Noise Preamplifier", section
2.3): X1 drives the NMOS output directly and the PMOS output through a floating pair, whose gates
two diode stacks set so that each output device carries 100 uA at rest in the fast range and
25 uA in the low-power range. In A1's block run (design/blockrun.py, schematic, ss_cold,
low-power range) OUT reaches 2.499 V into the rated load with 186 uA from the PMOS output; the
class-A source that it replaced, on VBP, carried about 43 uA in the low-power range and stopped
OUT 0.395 V above VREF (offset_lp's deck at tt on the extracted class-A core, 150 mV in).

====================================================  =============  ======================================  ==========  =========
Figure (own rows)                                     Limit          Value                                   Runs        Source
====================================================  =============  ======================================  ==========  =========
Gain-of-10 error, OUT at VREF + 1.5 V, fast range     within 0.1%    +0.0026% (-0.00004 to +0.0026)          swing_fast  extracted
Gain-of-10 error, OUT at VREF - 0.5 V, fast range     within 0.1%    -0.0078% (-0.0078 to -0.0019)           swing_fast  extracted
Gain-of-10 error, OUT at VREF + 1.5 V, low power      within 0.1%    +0.0039% (+0.0008 to +0.0039)           swing_lp    extracted
Gain-of-10 error, OUT at VREF - 0.5 V, low power      within 0.1%    -0.0117% (-0.0117 to +0.0022)           swing_lp    extracted
Phase margin, OUT at VREF + 1.5 V, fast range         at least 55    83.2 deg (83.2 to 95.5)                 swing_fast  extracted
Phase margin, OUT at VREF - 0.5 V, fast range         at least 55    64.1 deg (64.1 to 72.6)                 swing_fast  extracted
Phase margin, OUT at VREF + 1.5 V, low power          at least 55    84.0 deg (84.0 to 88.0)                 swing_lp    extracted
Phase margin, OUT at VREF - 0.5 V, low power          at least 55    70.6 deg (70.6 to 71.8)                 swing_lp    extracted
====================================================  =============  ======================================  ==========  =========

Each figure is the worst of tt, ss_cold and ff_hot in the CI run of commit 9696fec. The bench
holds the gain-of-10 stage into the rated load (10 kohm in parallel with 10 pF, returned to VREF)
with the input at +150 mV and at -50 mV, so that OUT sits at VREF + 1.5 V and VREF - 0.5 V, and
reads OUT less VREF against ten times the input. The phases are frozen after a phase A point that
nulls A2, with N2 then held in phase B as CA holds it. The same deck measures the unity-feedback
loop at each end, with the gain-of-10 network closing the loop at DC only, by voltage injection
at INN as in loop_fast.

Supply current
~~~~~~~~~~~~~~

==========================================  =============  ==========  ============  ==========
Figure                                      Limit          Value       Corner        Source
==========================================  =============  ==========  ============  ==========
VDDA and IREF current, fast range           at most 0.5    0.295 mA    tt            extracted
VDDA and IREF current, low-power range      at most 0.12   0.1039 mA   tt            extracted
Power-down current, CLK running             at most 1      2.9 nA      ff_hot        extracted
==========================================  =============  ==========  ============  ==========

Currents are the mean over 20 clock periods after READY, read from a transient. The class-AB
output stage's quiescent current, designed at 100 uA fast and 25 uA low power, is in both figures; in the
CI run of commit 5e5ea11, with the class-A output stage, they read 0.311 and 0.0933 mA. In
power-down the floating pair's gates are switched to the rails as well (doc/failures.rst): the
first CI run with the class-AB stage, of commit 6b0ab25, read 0.70 uA there.

Noise
~~~~~

The input noise density at 1 kHz is 87.5 nV/rtHz at tt (78.3 at ss_cold, 94.3 at ff_hot),
from a .noise analysis with phase B frozen (noise_fast, extracted). It is an estimate only:
ngspice has no periodic noise analysis, so the sampled noise of CA and CB and the noise that the
clock folds down are not in it.

Voltage across the devices
~~~~~~~~~~~~~~~~~~~~~~~~~~

At 3.6 V and 85 C through a wake-up (``make stress``, schematic, run of 2026-12-25 on the
class-AB A1 before its two power-down switches on the floating pair were added), 155 of the 239
sg13_hv devices see more than 3.3 V between two terminals at some
time. Every device whose gate swings the full VDDA has at least the kit's rated length for 3.3 V
(0.6 um NMOS, 0.5 um PMOS).

- The level shifters' devices see at most VDDA + 0.064 V in that run, and at most VDDA + 0.086 V
  in the level_shifters bench on the extracted core at ff_hot, against the project's bound of
  VDDA + 0.1 V.
- The switch block's phase NOR gates see up to 3.92 V drain to source and 3.89 V gate to source
  at the clock edges.

The full listing is made by ``make stress`` (build/stress/device_stress.rst), and
doc/corner_runs.rst summarises it.

Model agreement
~~~~~~~~~~~~~~~

The bench ``model`` measures the model's parameters on the extracted core at each corner
(mismatch sample 28, where A1 starts at +0.49 mV and A2 at +0.55 mV at tt), builds the model with
them, and compares its wake-up with the transistors' (wake_fast's circuit, same corner and
sample). model/README.md gives the equations and the parameters' sources.

==================================================  ============  =================================  ======
Figure                                              Limit         Value                              Source
==================================================  ============  =================================  ======
Settling, model against transistors, fast range     within 15%    0.0% at tt, ss_cold and ff_hot     model
==================================================  ============  =================================  ======

Both settling times are dated at whole clock periods (measure/wake.py takes the CLK edge that ends
the last period outside the band), so 0.0% means that both settle in the same 2 us period. One
period is 17 to 20% of the settling time, coarser than the 15% limit, so the row shows agreement
to within one period only. A continuous settling figure is still open (R14).

Both settle after PHR release (3.99 us after PD), at 9.99 us at tt, ss_cold and ff_hot in the CI
run of commit 9696fec, in the same clock period as the transistors, and the model's final OUT is
within 0.03 mV of theirs. In the CI runs of commits 6b0ab25 and c487933 the model bench took its
phase A operating point from ngspice's transient fallback, which left A1's null pair saturated and
the model settling to 158.9 mV; the row still read 0.0%, since it judges the crossing of each
record's own band (doc/failures.rst).

Logic
~~~~~

================================================  ===========  ==========================  ============================
Figure                                            Limit        Value                       Run
================================================  ===========  ==========================  ============================
Failed checks of the sequencer's testbench        0            0                           sequencer (Verilator, model)
Outputs unknown or floating after PD              0            0                           sequencer (Icarus)
Worst setup slack, slow and fast corners          at least 0   599.47 ns                   sequencer_flow
Worst hold slack, slow and fast corners           at least 0   0.126 ns                    sequencer_flow
Detailed-routing violations                       0            0                           sequencer_flow
Antenna violations                                0            0                           sequencer_flow
================================================  ===========  ==========================  ============================

The testbench (tb/yerzo_sequencer_tb.sv) runs the sequencer around the model: PHR release on the
second CLK edge, PH still during reset, READY exactly WAKE periods after release for every WAKE
from 1 to 15 in both ranges, READY after the model's output has settled for the product's WAKE
(7 fast, 5 low-power), READY falling with PD, a re-count after a RANGE change, and PD rising
during a count. The flow (flow/README.md) routes the sequencer with the kit's stock OpenROAD flow
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate; its
``make lvs`` fails as installed and is not run, so the routed sequencer is held to routing DRC,
antennas and slack.

Layout
~~~~~~

The drawn core (doc/layout.rst, picture at the top) is 309 by 289 um (89334 um2 bounding box).
signoff/yerzo_core.toml finds no DRC error with the kit's rules (antenna rules not run), an LVS
match against cells/yerzo_core.spice and its blocks, and catches its planted layout fault.

Long records from the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-records`` (doc/model_records.rst) runs the model with the parameters that the bench
``model`` measured at tt on sample 28 (on the current core), including each
amplifier's common-mode coefficient. These are model figures.

- CMRR of the gain-of-10 stage, input-referred, with VREF and the input moving together by 0.5 V
  peak: 158.7 dB at 10 Hz in the fast range (155.4 dB low-power), 112 dB at 1.4 kHz, 70 dB at
  16 kHz and 25 dB at 440 kHz. Above a few kHz the figure is set by OUT following VREF through
  the stage's closed-loop pole, a property of the stage rather than of the input pairs.
- Output ripple, input-referred peak lines: 3.20 uV at 500 kHz, 0.22 uV at 1 MHz and 0.56 uV at
  1.5 MHz in the fast range; 3.35 uV at 100 kHz and 0.27 uV at 200 kHz in the low-power range.
  At OUT they are ten times larger (32 uV peak at the fast clock). These come from the run of
  ``make model-records`` on the core of commit c07a3ce.

.. image:: model_cmrr.png
   :width: 480

The same lines on the extracted core come from ``make ripple-record``, which records OUT less
VREF over the averaging window of offset_fast and offset_lp at tt on the nominal models. In the
table below the model rows are ``make model-records`` (tt, sample 28) and the extracted rows are
ripple_fast and ripple_lp of ``make ripple-record``, both run on 2026-12-25 on the core of
commit c07a3ce. Lines are input-referred peaks.

=====  =======  =========  ==========  =======  =======  =======  =======
Range  Clock    Record     Clock (uV)  2x (uV)  3x (uV)  4x (uV)  5x (uV)
=====  =======  =========  ==========  =======  =======  =======  =======
fast   500 kHz  model      3.200       0.222    0.564    0.050    0.215
fast   500 kHz  extracted  3.900       1.642    0.848    0.884    0.395
lp     100 kHz  model      3.349       0.265    0.672    0.063    0.263
lp     100 kHz  extracted  2.667       0.291    0.573    0.199    0.238
=====  =======  =========  ==========  =======  =======  =======  =======

At the clock the two agree within a factor of 1.3 in both ranges; the transistors' higher
harmonics are larger, from the input switches' short spikes at OUT, which the model does not
have (doc/model_records.rst).

.. image:: ripple_record.png
   :width: 480

Open items
----------

- CI on 8 cores takes 41 minutes, longer than the 30 minutes aimed at; doc/ci_time.rst gives the
  time per bench, the attempts and the floor.
- The specification asks for LU.b and the wide-line spacings to be measured by a script of the
  project's own too; signoff's DRC checks them, and no own script is built.
- function_tt_raw (own row) misses on mismatch sample 2, whose raw offset (0.067 mV) is under the
  1 mV that would show the nulling; sample 1 (1.18 mV) shows it. The case stays as a listed miss.
- The switch block's phase NOR gates see up to 3.92 V at ff_hot, above the VDDA + 0.1 V that the
  level shifters are held to; signoff/pending lists it.
- The review findings R14, R16 and R19 (doc/design_review.rst) are not built yet. The wake
  measurement still dates settling at whole clock periods (R14). The sequencer does not hold the
  null through a RANGE change, and ``make range-step`` keeps CLK at 500 kHz and does not judge
  settling before READY (R16). The model's CMRR comes from one common mode (R19).
- R17 rests on PD's row in the pin table. No bench brings the supplies up with PD low, and the
  sequencer's reset test starts with PD high.
- No bench drives the stage into overload, and the input bias current is not printed.
- Electromigration on A1's output lines (the OUT and supply buses, drawn at twice the usual width
  for the 1 mA that the output stage can carry) has not been checked against the kit's current
  rules.
- The switch block's CA step at three hot crossings is outside the project's 30 uV block budget
  (``make block-crossings``, schematic; signoff/pending, switch_step_crossings), while the offset
  rows on the extracted core are met.
- The low-power range's time constants in the model are scaled from the fast range, not measured.
