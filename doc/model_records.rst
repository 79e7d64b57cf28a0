Long records of the real-number model
=====================================

The real-number model (model/yerzo_model.sv) is cheap enough to run for a tenth of a second of
wake time, which no transistor bench can. We use it for two records that the specification asks
of the model: the CMRR of the gain-of-10 stage against frequency, and the spectrum of the ripple
that the nulling leaves at OUT. Both are taken in the fast range (CLK 500 kHz, WAKE 7) and in the
low-power range (CLK 100 kHz, WAKE 5).

Common mode in the model
------------------------

Each amplifier has an input-referred offset that moves with the common mode at its inputs, and a
sine (``CM_AMPLITUDE_V``, ``CM_FREQUENCY_HZ``) moves VREF and the input together. With the
amplitude at zero, the default, the model gives the same OUT as before, bit for bit.

- A1 sees VIN + VOS1 + CM1 vcm + alpha1 N1.
- A2 sees VOS2 + CM2 vcm on top of its inputs, in both phases. In phase A, N2 settles on the null
  of that sum, and in phase B it holds what it had at the end of phase A.
- OUT itself, not OUT less VREF, settles with the stage's pole on G (x + beta vcm), where x is
  A1's input above and beta is STAGE_FEEDBACK. At low frequency OUT follows VREF with a gain of
  G beta, short of one by G over A1's open-loop gain, and at high frequency it lags through the
  stage's pole. We call what this leaves at OUT less VREF the stage's term. A2 reads the
  resulting INP - INN in phase B, so the null loop corrects it as it corrects A1's offset.

benches/model/phase_a.sp measures both terms on the extracted core, in phase A with N1 held at
VNR, by an AC source of 1 V on VREF, which carries the input with it through the source of VIN.
CM1 is OUT less VREF over G, less the stage's share (beta - 1/G), so that the model, which
adds that share back, gives the measured OUT. CM2 is N2 less VNR over N2's gain from AP, read
as VOS2 is. Both come from one more AC point, which leaves the bench's run time as it was.

Running the records
-------------------

``make model-records`` runs model/records.py, which reads the model bench's parameter file,
builds tb/yerzo_model_records_tb.sv (with tb/yerzo_model_recorder.sv, the model, its d_cosim top
and the sequencer's RTL) with Verilator in two parts, runs them, and writes the tables to
build/model_records/records.rst and the two plots below to doc/. Its last run, on 2026-12-25, took
203 s with the model bench.

The parameters come from build/signoff/yerzo.sim.model/spec/model/tt/parameters.txt, which
``signoff sim signoff/yerzo.toml model --corner tt`` writes as the exact -G options that it gives
Verilator. They were measured on the extracted core of commit c07a3ce at tt, on mismatch sample 28, with
the redrawn switch block and the resized dummies of SA1, SB1, SA2 and SB2 (doc/failures.rst).
Against the earlier core that moved STEP_CA_V from -30 to -2.2 uV, STEP_CB_V to +47 uV and
GAP_CA_V from 248 to -5.8 uV. The records set VIN_V to 0, so the input sits at VREF. The figures
that matter here:

==============================  =============
Parameter                       tt, sample 28
==============================  =============
CM1_V_PER_V                     +200.6 uV/V
CM2_V_PER_V                     -3.88 uV/V
Stage's share, beta - 1/G       -231.1 uV/V
STAGE_GAIN (G)                  9.97465
STAGE_FEEDBACK (beta)           0.100023
TAU_STAGE_S                     0.1979 us
Null loop gain at DC            2862
A2's own loop gain at DC        8464
==============================  =============

Each model is woken from power-down and left for 200 clock periods, far longer than the six or so
that the null loops need. The testbench then records OUT less VREF from the model's real state,
not the 1 uV output code. For the common mode, the sine is 0.5 V peak (VREF from 0.5 to 1.5 V) at
15 frequencies from 10 Hz to 1 MHz. Each record lasts a whole number of the sine's periods and at
least 1 ms, and holds means over blocks of steps that divide the clock period and span at most a
64th of the sine's period. The phasor at the sine's frequency is fitted by least squares to a
cosine, a sine and a constant over the whole periods, and referred to the input by dividing by G.
CMRR is 20 log10 of 0.5 V over its size.

Every frequency is also run with CM1 and CM2 at zero, which leaves the stage's term alone. The
model is linear in the common mode, so the difference of the two phasors is exactly the part of
CM1 and CM2, as a test that held OUT still would see it.

CMRR against frequency
----------------------

.. image:: model_cmrr.png
   :width: 560

=========  =========  ==================  ===============  =======  ================  =============
Frequency  Fast (dB)  Fast CM1, CM2 (dB)  Fast stage (dB)  LP (dB)  LP CM1, CM2 (dB)  LP stage (dB)
=========  =========  ==================  ===============  =======  ================  =============
10 Hz      158.7      142.8               141.5            155.3    139.7             138.4
23 Hz      157.5      141.7               140.4            149.5    134.5             133.1
52 Hz      153.9      138.4               137.1            141.3    127.9             126.5
120 Hz     147.3      132.5               131.2            129.9    120.7             119.1
270 Hz     138.2      125.8               124.4            116.8    113.7             111.1
610 Hz     126.2      118.8               117.0            102.8    106.6             100.9
1.4 kHz    112.3      111.6               108.2            88.4     99.4              88.0
3.2 kHz    98.1       104.4               96.9             74.1     92.3              74.0
7.2 kHz    84.0       97.4                83.8             60.2     85.4              60.2
16 kHz     70.2       90.5                70.2             47.0     79.2              47.0
37 kHz     55.9       83.5                55.9             35.1     74.5              35.1
85 kHz     42.7       77.4                42.6             27.2     73.7              27.2
190 kHz    32.2       74.0                32.2             22.7     76.2              22.7
440 kHz    25.3       74.2                25.3             20.6     81.4              20.6
1 MHz      21.5       77.6                21.5             20.1     88.0              20.1
=========  =========  ==================  ===============  =======  ================  =============

The columns "CM1, CM2" hold the amplifiers' terms alone and "stage" the stage's term alone.
They add as phasors, so the first column of each range is not their sum in dB.

What it shows:

- Below about 1 kHz the null loop holds both terms that reach A1's input down by its gain of
  2862. A1's term alone (201 uV/V, 74.0 dB unnulled) would leave 143 dB, and the stage's term
  alone 141.5 dB. They are of opposite sign, so what is left at 10 Hz is their difference of
  31 uV/V over the loop gain, 158.7 dB in the fast range and 155.3 dB in the low-power range.
  These numbers put the floor at 159.3 dB.
- A2's term is nulled by A2's own loop through N2 at every clock period, and what phase B adds
  to it is the sine's movement over one phase. A run with CM2 at zero moved no entry by more than
  0.3 dB, so A2's term is not visible in this record.
- Above the null loop's bandwidth, about 100 kHz in the fast range and 25 kHz in the low-power
  range, the amplifiers' terms come back to A1's 74 dB. Past the stage's pole (800 kHz fast,
  200 kHz low-power) they rise again, because A1's term then reaches OUT through that pole.
- Near the clock the sampled null has nothing left to add at the sine's frequency. The curve of
  CM1 and CM2 lies within 0.3 dB of A1's unnulled 74 dB from 190 to 440 kHz in the fast range
  and at 85 kHz in the low-power range. What the sampling folds down lands at the sine's distance from a
  clock harmonic, which this record does not read.
- From about 3 kHz up (600 Hz in the low-power range) the stage's term sets the CMRR, which
  falls at 20 dB per decade past the null loop's bandwidth. OUT has to follow VREF through the
  stage's pole, so OUT less VREF is about 2 pi f TAU_STAGE_S times the common mode, and a tenth
  of that at the input. This is a property of the gain-of-10 stage with VREF moving, not of the
  amplifiers' input pairs. The low-power range has a stage and a null loop four times slower, so
  its curve falls earlier. Both approach 20 log10 G = 20 dB at 1 MHz, where OUT hardly follows
  VREF at all.

Against the transistors
-----------------------

doc/corner_runs.rst (make input-range) found that moving VREF and the input from 0.5 to 1.5 V
moves the residual by at most 3.7 uV, at least 108.6 dB at DC. The model's low-frequency end is
about 50 dB better, at 158.7 dB. The two are not like for like: the transistor runs are at ss_cold
and ff_hot on nominal models, and the model is at tt on sample 28. The gap also says what the
model leaves out. Its charge steps (STEP_CA_V, STEP_CB_V, GAP_CA_V, GAP_CB_V) are measured at one
common mode only, while in the circuit they move with the voltage on the switched nodes, and
they set the residual directly. The model's steady-state residual, -5.0 uV fast and -2.4 uV
low-power (the earlier run's ripple records' means over the gain), is 1.8 and 4.3 uV from the
transistors' -3.2 and +1.9 uV at tt (means of 30 samples, doc/mismatch.rst). On the earlier core
the two had agreed within 4 uV as well (model 11.5 and 14.1 uV, transistors 13.4 and 18.4 uV).

Output ripple
-------------

The same testbench runs one model in each range with no common mode and the input at VREF. After
the 200 settling periods it records OUT less VREF at every 10 ns step for 256 clock periods. Its
spectrum, less the mean, divided by G, gives the lines below as peak amplitudes referred to the
input. The model is exactly periodic by then, so every line falls on a clock harmonic, and what
lies between them is at the level of rounding.

The lines below come from the same run as the CMRR table.

.. image:: model_ripple.png
   :width: 560

=====  =======  ==========  =======  =======  =======  =======  ========
Range  Clock    Clock (uV)  2x (uV)  3x (uV)  4x (uV)  5x (uV)  RMS (uV)
=====  =======  ==========  =======  =======  =======  =======  ========
fast   500 kHz  3.200       0.222    0.564    0.050    0.215    2.311
lp     100 kHz  3.349       0.265    0.672    0.063    0.263    2.434
=====  =======  ==========  =======  =======  =======  =======  ========

In the plot the lines of the two ranges are moved 3% apart where harmonics coincide. At the
output these are ten times larger, 32 uV peak at the fast clock. The ripple comes from the charge
steps on CB and CA at each switch edge and from N1's correction in each phase B.

Ripple on the extracted core
----------------------------

``make ripple-record`` takes the same lines from the transistors. Its benches, ripple_fast and
ripple_lp in design/crossings.toml, are offset_fast and offset_lp with the same includes, so the
macro sits in the gain-of-10 stage with 10 kohm at INP and its core is simulated from the
extracted netlist. They write OUT less VREF over the window that the offset decks average, the
20 clock periods from 22 us in the fast range and from 100 us in the low-power range.

ngspice's time steps are uneven and crowd at the switch edges, so design/runs/ripple_record.py
first takes the mean of the piecewise-linear record over each of 200 equal cells a clock period.
A spike narrower than a cell keeps its area that way, and the mean of the cells is the deck's own
.meas average, which the script requires to agree within 0.05 uV at the input (ngspice keeps
about seven digits of a measure). The cells then go
through ripple_lines of model/records.py, as the model's samples do, over the 20 periods, and are
divided by the stage's nominal gain of 10. The model's lines are read from build/model_records.

The target runs both benches at tt on the nominal models, two at a time, writes
build/ripple_record/ripple.rst and draws ripple_record.png, model and extracted lines side by
side. When build/model_records holds no records it runs ``make model-records`` first. Its run
on 2026-12-25 on the core of commit c07a3ce took about 210 s with the model's records in place.

.. image:: ripple_record.png
   :width: 560

=====  =======  =========  ==========  =======  =======  =======  =======
Range  Clock    Record     Clock (uV)  2x (uV)  3x (uV)  4x (uV)  5x (uV)
=====  =======  =========  ==========  =======  =======  =======  =======
fast   500 kHz  model      3.200       0.222    0.564    0.050    0.215
fast   500 kHz  extracted  3.900       1.642    0.848    0.884    0.395
lp     100 kHz  model      3.349       0.265    0.672    0.063    0.263
lp     100 kHz  extracted  2.667       0.291    0.573    0.199    0.238
=====  =======  =========  ==========  =======  =======  =======  =======

The model rows are the model's run above (tt, sample 28). The extracted rows are ripple_fast and
ripple_lp of the same day's ``make ripple-record`` (tt, nominal models, core of commit c07a3ce),
whose residual offsets over the window are +0.31 uV (fast) and +3.43 uV (low-power).

What it shows:

- At the clock the two records agree within a factor of 1.3 in both ranges (3.90 against
  3.20 uV fast, 2.67 against 3.35 uV low-power). The transistors' higher harmonics are up to
  17 times the model's (4x, fast), because the input switches' edges still reach OUT as short
  spikes that the model, which moves OUT only through N1, does not have.
- On the core before the switch block was redrawn (commit cf8adfa) the extracted clock line was
  57.2 uV in the fast range, 5.6 times the model's, from a 2 mV step of OUT at each phase B's
  start. That step was the NMOS channel's floating shield track carrying the input switches'
  gate edges onto INP (doc/layout.rst); with the shield tied it is gone.
- The two records differ in mismatch, because the model's parameters are measured on sample 28
  and the transistor runs use the nominal models.

What the model leaves out
-------------------------

- The low-power range's time constants are the fast range's times LP_SLOWDOWN (4, from the bias
  design), not a measurement. Every low-power figure above inherits this.
- There is no noise, thermal or flicker, and no supply ripple.
- CM1 and CM2 are measured at 1 Hz around VREF = 1.0 V, so they are flat with frequency and
  linear in the common mode. Capacitance at the input pairs' tails, which lowers a real
  amplifier's CMRR at high frequency, is not in the model.
- The charge steps and A2's drift in the gap do not move with the common mode (see above).
- The stage is one pole. Its second pole and the output stage's slew limit are left out, so the
  highest frequencies of the stage's term are a lower bound on its error.
- Only tt on mismatch sample 28 was recorded. ``MODEL_PARAMETERS=path`` points the target at
  another corner's parameter file.
