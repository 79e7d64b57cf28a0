Design failures
===============

Each entry gives the symptom, its cause, the fix and the run that showed it.

Sequencer flop lost its data at transistor level
-------------------------------------------------

- Symptom: in a standalone ngspice run of the synthesised sequencer on the kit's transistors, PHR never
  fell. The second synchroniser stage (an sg13g2_dfrbpq_1) kept Q low although its D was high at the
  clock edge.
- Cause: with ngspice's default reltol of 1e-3 and trapezoidal integration, the step across the
  clock edge let the slave overwrite the master. The same cell passed alone, and the Verilog
  netlist passed in Icarus.
- Fix: every signoff run uses method=gear and reltol=1e-4 (spice.options in signoff/yerzo.toml),
  with which the same deck released PHR at 6.0 us and raised READY at 20.0 us as the RTL does.
- Run: a scratch deck of build/seq/yerzo_sequencer.spice with the bench's logic pins, at tt.

Operating point of the frozen-phase AC benches
----------------------------------------------

- Symptom: loop_fast, loop_lp, nullloop and azloop stopped with "Transient op failed, timestep too
  small", or ngspice fell back to a transient operating point that left OUT and N1 at a rail.
- Cause: Newton's method did not resolve the switch block's non-overlap logic together with the
  null loop's DC gain near 140 dB. The fallback transient operating point then treated the 1 TH
  loop-breaking inductor as an open loop. A held null node tied to VNR through 1 Tohm also left it
  at the mercy of switch leakage.
- Fix: the benches start from the switch logic's levels for their phase (.nodeset in
  benches/include/nodeset_phase_a.inc and nodeset_phase_b.inc), inject the loop's test signal with
  a series source (Middlebrook's voltage injection) instead of the inductor, and tie the held node
  to VNR through 1 Mohm outside the measured loop.
- Run: signoff sim of each AC bench at tt.

Operating point of the whole macro in power-down
------------------------------------------------

- Symptom: offset_fast and wake_fast stopped before the transient with "Transient op failed".
- Cause: the same logic and latch structure, now with the level shifters, the sequencer's bridges
  and the power-down clamps.
- Fix: the transient benches ramp VDDA, VDDD and VREF up over 0.5 us with PD already high and start
  from zero (tran ... uic), which is a power-on rather than an operating point.
- Run: signoff sim of offset_fast and wake_fast at tt.

Main amplifier's offset at short input length
---------------------------------------------

- Symptom: the first cut of the main amplifier's input pair (W = 200 um, L = 0.5 um) gave 1.29 mV
  sigma over ten seeds, above the 1 mV allowed.
- Cause: the kit's mismatch model adds a 3 nm absolute length error to each device, which dominates
  at short length.
- Fix: L = 1 um at the same area (200 um2 each). Ten seeds then gave 0.63 mV sigma.
- Run: benches/blocks/main_amp_offset.sp with seeds 1 to 10 at tt.

Nulling amplifier's folding sinks from VBN
------------------------------------------

- Symptom: sized from the VBN unit (gm/ID about 6 at L = 2 um), the folding sinks would add about
  2.6 mV of input offset.
- Fix: the sinks are mirrored 4:1 from a local reference fed by one VBP unit, each two L = 8 um
  devices in series (512 um2). VBN now feeds only the PMOS cascode bias.
- Run: benches/blocks/null_amp_offset.sp with seeds 1 to 10 at tt.

Systematic residual offset from the null switches
-------------------------------------------------

- Symptom: offset_fast reads -36 to -44 uV over every corner and seed, and offset_lp -10 to -12 uV,
  although the main amplifier's raw offset ranges from -1.5 to +1.6 mV and the result hardly moves
  with it. The systematic part takes 44 uV of the 100 uV allowed and misses the 20 uV stretch goal.
- Cause: A2's output is a high-impedance node of a few femtofarads, so the channel and overlap
  charge of SA2 and SB2 lands almost wholly on CA and CB instead of splitting in half. A record of
  the nodes at tt showed N1 stepping by +0.3 mV and N2 by +0.09 mV at each opening. The switch
  block's own testbench drives AOUT from a low-impedance source, so it reads under 10 uV there.
- Tried: at tt the fast range read -55 uV with full-size dummies on SA2 and SB2, -28 uV with none,
  -67 uV with the NMOS dummy alone and -0.9 uV with the PMOS dummy alone. With the PMOS dummy
  alone a whole signoff run gave -14 to +17 uV in the fast range but +12 to +41 uV in the
  low-power range, and the switch testbench then read up to 185 uV of injection on CA and CB at
  the block crossings. The half-size dummies on both devices were kept.
- Still open: the split of the switch charge at A2's real output impedance, and a switch
  testbench that loads AOUT as A2 does.
- Run: offset_fast with a record of OUT, INP, INN, N1, N2, AOUT and AP at tt; offset_fast for each
  dummy choice (signoff sim, nominal models); one whole signoff run with the PMOS dummy alone.

Bench supplies and the AC benches
---------------------------------

- Symptom: after the transient benches moved to ramped supplies, every azloop and nullloop run
  read a loop gain near -40 dB at 1 Hz, and noise_fast stopped.
- Cause: the ramp sat in the include shared by all benches, so the AC benches' operating point
  had VDDA at 0 V. An AC source then put on the input for .noise also drove the loop-gain benches.
- Fix: benches/include/supplies_dc.inc and supplies_ramp.inc are separate. noise_fast sets the
  input's AC magnitude itself (alter), and every AC bench starts from the settled analog levels
  (nodeset_analog.inc) with 300 DC iterations (itl1 in spice.options), after azloop_lp at tt alone
  failed to converge without them.
- Run: every AC bench at tt, ss_cold and ff_hot (signoff sim).

Range at wake-up in the transistor-level sequencer
--------------------------------------------------

- Symptom: function_tt on the nominal models read a main-amplifier offset of 625 uV before PHR
  release, where offset_fast read 6.6 uV. A record showed RANGE_Q low from PD falling until the
  next clock edge, then a range step while the bias settled.
- Cause: RANGE_Q followed the two-stage range synchroniser as soon as PD fell. After the supply ramp
  the synchroniser had seen one clock edge in power-down, so it still held the reset value. The RTL
  in d_cosim samples the edge at 0 s and hid it. READY also fell one period after RANGE_Q changed.
- Fix: RANGE_Q follows the RANGE pin while PHR is high and counted_range after release, which
  changes on the same edge that clears READY.
- Run: function_tt at tt with a record of OUT, RANGE_Q, PD, VNR, N1, INN and INP (signoff sim),
  and an Icarus run of the RTL with a RANGE change.

Time step at a clock edge in function_tt
----------------------------------------

- Symptom: function_tt, the one bench whose sequencer is the kit's transistors, stopped with
  'timestep too small' at a CLK edge on some runs and not on others: on mismatch sample 2 at
  18.0 us (node INP named), and on the nominal models at the same edge once 1 pF was on the inputs.
  With estimated wire loads on the logic nets, sample 1 stopped at 4.0 us (node CLK); with a 1 Tohm
  shunt on every node as well, sample 2 stopped at 13.0 us (node CLK). A record to the stop showed
  CLK at 0.29 V, 0.5 ns into its edge, with nothing in the analog part moving.
- Cause: Newton's iteration failed at every step size from the first point of the edge down to
  1e-20 s. The device behind it, among the kit's logic transistors on CLK, was not found. Trapezoidal
  integration (stopped at 2.0 us), a tighter gmin, the sparse solver and a looser abstol did not help.
- Fix: the bench gives CLK, PD and RANGE 50 fF each for their routes from the chip's logic
  (benches/include/logic_pins.inc), and the inputs 1 pF each (benches/include/stage.inc). The
  sequencer's netlist now carries an estimated 2 fF wire load on every net (rtl/netlist_spice.py),
  and yerzo_analog 10 fF on the buffered phases, as the schematics should have had from the start.
  function_tt keeps the 1 Tohm shunt, which moves N1 by about 0.01 uV at the input over a hold.
- Run: function_tt by design/blockrun.py --system on the nominal models and seeds 1 to 4, each run
  to its end: residual offsets -40.9, -41.2, -43.3, -38.7 and -40.0 uV from raw offsets of 0.007,
  0.64, -1.24, 1.47 and 1.28 mV.

Capacitance of A2's output in the first drawn core
--------------------------------------------------

- Symptom: the first core that passed DRC and LVS extracted 33.4 fF of wiring on AOUT alone,
  against the 20 fF (0.2% of CB) that AOUT may carry with its devices.
- Cause: SA2 and SB2 sat in the switch block's device rows, so AOUT came down from A2 through the
  PMOS channel and row to the NMOS channel, 46 um of Metal4 across every clocked track (about 2 fF
  each to A_T, B_T and SB1_T). In A2 the AOUT track sat tenth in its channel, so its way down
  crossed nine other nets.
- Fix: SA2 and SB2 stand apart above the switch block's channels, NMOS left and PMOS right of AOUT,
  right under A2's output, with their gates and sources brought in on Metal5 from the links, and
  AOUT is the lowest track of A2's channel. The wiring on AOUT fell to 10.1 fF.
- Run: `signoff extract` on the core, summing the extracted capacitors that touch AOUT.

MIM area of the hold capacitors
-------------------------------

- Symptom: the kit's DRC refused CA and CB (rule MIM.g).
- Cause: one MIM device may cover at most 5625 um2, and each hold capacitor was one 82 by 82 um
  device (6724 um2).
- Fix: CA and CB are each two 82 by 41 um devices in parallel, in the schematic and the layout, with
  their top plates joined on TopMetal1. The capacitance is unchanged (10.1 pF).
- Run: DRC of the switch block (`signoff run --only drc` on a scratch configuration).

Stale range after a clock stopped in power-down
-----------------------------------------------

- Symptom: the sequencer's testbench (tb/yerzo_sequencer_tb.sv) counted 4 failures and the reset
  test 1 unknown output. With CLK stopped in power-down and RANGE changed meanwhile, RANGE_Q went
  back to the old range for one clock period after PHR fell, and READY rose WAKE + 1 periods after
  release instead of WAKE. From power-up with no clock in power-down, RANGE_Q was unknown after
  release in Icarus.
- Cause: while PHR was high the counter loaded counted_range from range_sync. On the release edge
  range_sync still held what it had seen before power-down, because the synchroniser had seen no
  clock edge since, so the counter took the stale range and re-counted one period later.
- Fix: while PHR is high counted_range loads from the synchroniser's first stage (range_meta), so
  it is itself a second stage and holds the range sampled on the first edge after PD falls.
- Run: `python3 benches/sequencer.py` before and after: bench_failures 4 and reset_unknowns 1,
  then 0 and 0.

Systematic residual offset from SA2's charge on CA
--------------------------------------------------

- Symptom: on the extracted core every mismatch sample shared a residual of about +13 uV in the
  fast range at tt and about +30 uV at ff_hot, with only 1 to 1.5 uV of spread, so both stretch
  rows missed at ff_hot.
- Cause: with half-size dummies, SA2 left about -85 uV on CA each time it opened (tt). In phase B
  that step is A2's offset error times alpha2, about +26 uV at the input, partly offset by SB2's
  step on CB (-112 uV, times alpha1, about -10 uV). The split was read from the model, in a copy
  of benches/model/model_wake.sp with VIN at 0 and OUT averaged from 22 to 62 us, run by hand
  with the parameters that the bench model measured at tt on sample 28: the residual was +11.5 uV, -14.3
  uV with CA's step set to zero, +21.8 uV with CB's, and -0.8 uV with every switch step at zero.
- Fix: SA2's NMOS dummy is 0.45 um wide, three quarters of the switch, in the schematic and the
  layout (DRC and LVS clean). The dummy's extra channel charge cancels the net step on CA.
- Run: offset_fast and offset_lp through signoff sim at tt, ss_cold and ff_hot, samples 1 and 2:
  fast range from +11 to +30 uV to -9.1 to +4.4 uV, low-power range from +9 to +32 uV to -0.7 to
  +6.5 uV.

Planted faults whose layout build failed in CI
----------------------------------------------

- Symptom: in CI both layout faults (miller_cap_tenth, model_cb_tenth) stopped in their build,
  one with "no attribute via_stack", the other with a missing via_stack_code.py, while the same
  build passed alone.
- Cause: the kit's PCell library writes each preprocessed PCell source to the temporary folder
  under a fixed name, imports it and removes it. Two fault copies built side by side shared /tmp,
  so one removed or rewrote the other's file mid-import.
- Fix: the Makefile gives each build its own TMPDIR under build/layout/tmp. Three copies built at
  once gave the same GDS.

Second operating point of the fast null-loop bench
--------------------------------------------------

- Symptom: after SA2's dummy change, nullloop_fast at ff_hot found N1 and AOUT at 3.45 V and a
  loop gain of -135 dB, and printed no margin.
- Cause: ngspice's default solver, through gmin and source stepping, settled on a second solution
  of the frozen-phase circuit with A2 at its rail.
- Fix: the deck solves under KLU, as the loop benches do; it then reads 74.06 deg at ff_hot, the
  same as before the change.

First cut of the model settled a period early
---------------------------------------------

- Symptom: the bench model's first cut, at tt on sample 28, settled at 9.99 us against the
  transistors' 11.99 us (wake_error_pct -16.68, outside the 15% limit).
- Cause: in reset A2 sits on a rail with AP floating, so its first closing after release throws N2
  about 67 mV from its null. The model started phase A from the null itself.
- Fix: the model takes that release step (RELEASE_CA_V), measured by benches/model/clocked.sp.
- Run: the bench model through signoff sim at tt, ss_cold and ff_hot: 0.0% at each.

AOUT bench without an operating point
-------------------------------------

- Symptom: benches/aout_cap.sp stopped in ngspice at tt on the extracted core, so the core's
  aout_cap row had no figure.
- Cause: under Sparse 1.3 the operating point in reset converged only through the transient
  fallback, and the AC analysis's own operating point then failed at the bias's start-up node.
- Fix: the deck solves under KLU, as the loop benches do.
- Run: `signoff sim signoff/yerzo_core.toml aout_cap` at tt, ss_cold and ff_hot: 14.26, 14.71 and
  13.95 fF, of which 10.06 fF wiring.

Whole-circuit run stopped under KLU
-----------------------------------

- Symptom: with .option klu added to benches/function_tt.sp, the nominal run at tt stopped at
  10.0 us with "Timestep too small ... trouble with node iref_src". Mismatch samples 1 and 2 ran
  through (-1.66 and -5.16 uV, as before).
- Cause: not found. The run reaches the fourth clock period after release with the kit's logic
  cells at transistor level, where the steps are smallest.
- Fix: function_tt stays on Sparse 1.3. Only the offset, supply-current and wake benches, whose
  sequencer runs in d_cosim, take KLU with trapezoidal steps (doc/numerical_check.rst).
- Run: `signoff sim signoff/yerzo.toml function_tt --corner tt` on the extracted core.

Phase line beside INP in the drawn core
---------------------------------------

- Symptom: in the extracted core ph_h coupled 12.2 fF to INP, more than its 10.5 fF to VSS, so
  each 3.3 V edge put about 40 fC into INP. offset_fast's deck at tt on the nominal models read
  -3.21 uV as drawn and -32.69 uV with that one capacitor deleted from the extracted netlist.
  With 10 kohm of source in place of 1 kohm it read +106.4 uV as drawn and -32.39 uV without it.
- Cause: each channel of the switch block listed the analog nets first and the logic right after
  them at the same 0.7 um pitch, so PH_H's track lay next to INP's. Every net used by both rows
  had its own Metal4 link at the right end, so PH_H ran the whole length of both channels and up
  its link beside INP's, about 108 um of parallel wire in all.
- Fix: a VSS shield track now separates the analog tracks from the logic in each channel, and a
  VSS shield link stands beside the analog links. Only the analog nets take links. The logic is
  joined between the rows on Metal5 at the left end of its tracks, and each logic track stops at
  its last device. The input switches were moved to the end of the rows with room beside their
  drains. Every logic line then coupled at most 0.17 fF to INP or INN (layout of abe4b52); with
  the input switches' dummies on INP and INN added later, the most is 0.76 fF (doc/layout.rst).
- Run: offset_fast's deck at tt on the extracted core of b451316, as extracted and with the one
  capacitor deleted, each with 1 and 10 kohm of source. ``make coupling`` on the layouts of b451316
  and abe4b52. offset_fast at tt with the bench's 1 kohm source (``signoff sim signoff/yerzo.toml
  offset_fast --corner tt --samples 0``) on the extracted core of abe4b52: -27.23 uV.

Hidden systematic offset of SA2's charge on CA
----------------------------------------------

- Symptom: on the schematic offset_fast read -34.5 uV at tt with 1 kohm of source and -36.2 uV
  with 10 kohm, where the extracted core read -3.2 uV. The extracted figure rested on the
  coupling of the previous entry, which cancelled it.
- Cause: a record of the offset deck at 2 ns steps around the phase edges (tt, schematic) showed
  the offset at each phase's end, -38.5 and -39.5 uV, set by N2's step of +106 uV as SA2 opens,
  carried into phase B by alpha2. SA2's NMOS dummy had been widened to three quarters of the
  switch on the coupled core, and the switch testbench with A2 driving AOUT read +112 uV on CA
  at tt (+88 and +131 uV at ss_cold and ff_hot). With half-size dummies it read +35, +37 and
  +21 uV: the PMOS, at 1.2 V, carries little channel charge, and most of the NMOS charge lands on
  the hold capacitor because AOUT is a small node at high impedance.
- Fix: both dummies of SA2 and SB2 sized from the switch testbench at tt, ss_cold and ff_hot
  (NMOS 0.5 um, PMOS 2.1 um), which puts each opening step within 7 uV at all three.
- Run: benches/blocks/switches_a2_tb.sp at tt, ss_cold and ff_hot for each choice; offset_fast
  and offset_lp on the schematic at the three corners with 10 kohm: -5.1 to -2.7 uV and -1.2 to
  +2.3 uV.

Output spikes from the input switches
-------------------------------------

- Symptom: with the previous fix, offset_fast on the schematic with 10 kohm at INP showed OUT
  spanning 2.52 mV peak to peak at tt (2.02 and 3.05 mV at ss_cold and ff_hot), against the
  1 mV of the ripple row.
- Cause: the record showed INP falling by 0.96 mV and INN rising by 1.02 mV within 2 ns of the
  A phase's start, decaying with the pins' 10 ns, and the reverse at the B phase's start. SB1's
  channel charge went into INP as it opened while SA1 drew charge from INN as it closed, a
  differential kick that A1 carried to OUT with the gain of ten. SA1 and SB1 had dummies on AP
  only.
- Fix: half-size dummies on the INP side of SB1 and the INN side of SA1 as well. OUT then spanned
  0.10, 0.08 and 0.11 mV at tt, ss_cold and ff_hot (schematic, 10 kohm).
- Run: offset_fast at tt on the schematic with no, half-size, three-quarter and full-size
  dummies on the input side: 2.52, 0.10, 1.24 and 2.58 mV.

Level shifters' internal nodes below VSS
----------------------------------------

- Symptom: ``make stress`` at ff_hot showed NODE_SET of the PD shifter at -0.50 V 3 ns after PD
  began to fall. The cross-coupled PMOS and the output buffers saw up to 4.10 V gate to source at
  every edge, and the 0.45 um pull-downs 3.76 V gate to drain.
- Cause: a record of one shifter at 2 ps steps at ff_hot showed two kicks on the node that is low
  and about to rise. With its pull-down turning off and its pull-up still off, the node floats.
  The pull-down's own gate edge (40 ps from the kit buffer) first took it to -0.20 V, then the
  other node's 3.6 V fall through the gate capacitance of the conducting pull-up took it to
  -0.50 V, where the drain junction clamped it. Separately, IN_B dipped 0.21 V below VSS at the
  inverter's input edge while NODE_RESET sat at VDDA, which put 3.81 V across the reset
  pull-down. In the drawn core, NODE_SET and NODE_RESET ran on adjacent tracks (3.5 fF between
  them), and PD_H and PD_HB on verticals 1 um apart (7.1 fF), which kicked a held output past VDDA.
- Fix: each pull-down works through a cascode (gate at VDDD, 0.6 um), cross-coupled NMOS keepers
  hold the low node, the pull-ups are narrower (0.3/1.8 um) and the output buffers twice as wide.
  IN_B runs between the two node tracks, and PD_HB's vertical in yerzo_core moved from x = -24 to
  -22.5 um. The operating point of the AC benches needed the shifters' nodes held at their levels
  (next entry).
- Run: a scratch deck of one shifter with the kit buffer at ff_hot, then the level_shifters bench
  on the extracted core (``signoff sim signoff/yerzo.toml level_shifters``) at ff_hot: 0.0856 V
  over VDDA at worst, against 0.50 V below VSS on the nodes before.

Operating point of the AC benches with latching level shifters
--------------------------------------------------------------

- Symptom: with the keepers in the level shifters, loop_fast and loop_lp at tt and aout_cap at tt
  stopped with "DC solution failed", and loop_lp and nullloop_lp at ff_hot settled with N2 near
  0.76 V instead of VNR. The schematic and the earlier drawn core converged.
- Cause: a nodeset lasts only for the first iterations. Each shifter is now a full latch, which
  gmin stepping flipped or left undecided, and the bias block then came up off.
- Fix: benches/include/nodeset_shifters.inc holds NODE_SET and NODE_RESET of each shifter at their
  own levels through 10 kohm, which carries no current once the node has settled there. 1 Mohm and
  above still lost azloop_lp at tt, and an rshunt of 1e15 ohm on every node moved the held null
  nodes.
- Run: ``signoff sim signoff/yerzo.toml`` of the seven frozen-phase benches at tt, ss_cold and
  ff_hot, and ``signoff run signoff/yerzo_core.toml`` (SIGNOFF PASS). In that run azloop_fast at tt
  and nullloop_fast at ff_hot still failed their operating point, so this entry stays open.


Time step at a clock edge in function_tt, again
-----------------------------------------------

- Symptom: in the CI run of commit 2b80e69, function_tt on mismatch sample 2 stopped at 17.0 us,
  0.6 ns into a CLK edge, with 'timestep too small' at CLK (time step 1.25e-20 s). Under gear
  steps instead of trapezoidal ones, sample 2 went through and sample 1 stopped at the same edge.
- Cause: the same as in the earlier entry, not found; the run is the one with the kit's logic
  transistors on CLK, now beside the redrawn switch block and the cascoded level shifters.
- Fix: function_tt gives CLK 100 fF of route in place of 50 fF and takes gear steps.
- Run: ``signoff sim signoff/yerzo.toml function_tt --corner tt --samples 2`` on copies of the
  project: trap as it was, gear alone, gear with 50 fF more on CLK, and gear with itl4 at 50.
  Only the third ran all three runs through (+0.5, +2.4 and -1.51 uV).

Repeated times in the wake record
---------------------------------

- Symptom: in the same CI run the wake measurement of wake_fast at ff_hot on sample 1 failed with
  'time does not increase'.
- Cause: near 24 us ngspice took steps of under a femtosecond, and wrdata printed the time with
  eleven digits, so three rows carried the same time.
- Fix: every deck that writes a record with wrdata sets numdgt to 15 first. The measurement still
  refuses a time that does not increase.
- Run: wake_fast at ff_hot on samples 1 and 2 through signoff sim: settling 9.99 us, READY
  17.99 us and READY after settling 8.00 us on both.

Gate column shorted to the INP link
-----------------------------------

- Symptom: after the input switches' dummies on INP and INN were added, LVS of the core found INP
  joined to another net.
- Cause: the four gate columns of SA2 and SB2 start right of the rows' end, and the longer NMOS
  row pushed the last of them onto INP's Metal4 link. The block's check only kept the rows clear
  of the links.
- Fix: the links start 3 um further right (LINK_X0 151 um), the NMOS row's device gap went from
  1.5 to 1.3 um, and layout/switches.py now refuses a layout whose gate columns reach the links.
- Run: ``signoff extract signoff/yerzo_core.toml`` before and after.

Floating shield track and the input switches' drops
----------------------------------------------------

- Symptom: with the dummies on INP and INN added, offset_fast's deck at tt on the extracted core
  read -21.9 uV with 10 kohm and OUT spanned 2.17 mV, against -1.75 uV and 0.10 mV on the
  schematic. The record at 2 ns steps showed -2.8 fC into INP at the B phase's start against
  -1.0 fC into INN.
- Cause: two things. The NMOS channel's shield track met the shield link but the link met the
  NMOS row's VSS bus only where that bus had already ended, so the shield floated and carried the
  input switches' gate edges onto INP (13.6 fF to INP). And each switch's gate drop ran 0.45 um
  beside its own source drop on AP, and a dummy's gate drop beside the drain drop of the switch
  before it, so the gates coupled up to 2 fF onto AP and INP; AP carried the difference from one
  input to the other at every period.
- Fix: the shield link now meets the VSS bus under its last device. AP, N1 and N2 leave each row
  by one drop between two shield lines, their sources joined on a Metal3 bus under the devices;
  a dummy on a signal net joins its source to its drain under the device; the input switches are
  0.6 um (NMOS) and 1.2 um (PMOS) with their dummies scaled alike; and the reset drivers, whose
  lines are still in operation, stand beside the N2 group in place of SB1's drivers.
- Run: records of offset_fast's deck at tt with 10 kohm (signoff sim, scratch deck) after each
  step: -21.9 uV as first drawn, -6.2 with AP bused, +1.2 with its drop further out, +9.6 with a
  shield line beside it, +10.3 once the shield track was tied (OUT from 1.59 to 0.15 mV peak to
  peak), +54.0 with N1 and N2 bused beside SB1's drivers, -6.7 with shield lines on both sides of
  each drop, and +0.31 uV with the reset drivers beside the N2 group, against -1.04 uV on the
  schematic; OUT then spanned 0.13 mV.

Operating point of aout_cap with the input switches' dummies
------------------------------------------------------------

- Symptom: benches/aout_cap.sp failed its operating point at tt through every gmin and source
  step, and its transient fallback stopped on a singular matrix at an rppd node.
- Cause: not found beyond the deck's tolerance. ss_cold and ff_hot converged.
- Fix: the deck takes gmin at 1e-14 S in place of 1e-12 S, with KLU as before. The figure at tt
  is 14.15 fF as it was.
- Run: copies of the tt deck with gmin lowered, itl1 raised, nodesets on the input latches, and
  without KLU; lowering gmin alone converged.

A longer bottom sink in the class-AB stage
------------------------------------------

- Symptom: with XMab_bottom drawn at 9/2 um in place of 4.5/1 um, to raise A1's open-loop gain,
  A1 alone in unity feedback read a systematic offset of 3.97 mV at tt, against 0.23 mV.
- Cause: the sink is a copy of the bias diode XMn6 at 4.5/1 um. At twice the length its current
  no longer equals the floating pair's Ib, and the difference flows into X1, A1's high-impedance
  node, where it reads as input offset through the input pair's gm.
- Fix: the sink stays an exact copy of XMn6. The price is about 5 dB of A1's DC gain (68.3 dB
  against 73.4 dB with the class-A stage, main amplifier alone, tt), which the null loop restores
  in the macro (the swing rows read within 0.012% of ten times the input).
- Run: design/blockrun.py on a scratch deck of A1 alone in unity feedback into 10 kohm and 10 pF
  at tt, with each sink.

Operating points of the swing bench
-----------------------------------

- Symptom: the first swing deck read gain errors of -5.0% at VREF - 0.5 V and +0.37% at VREF +
  1.5 V in the fast range at tt, and INN sat 0.56 mV above INP at both ends. Later the phase A
  operating point failed at once (every node NaN) until a shunt was put on every node, and at
  ss_cold in the low-power range a phase A point that followed a phase B point failed again.
- Cause: the 1 Mohm hold on N2 loaded A2's output in phase A, so A2's gain fell to about 15 and
  its null left a residual, which the phase B point then carried as offset. The NaN came from a
  node that floats in phase A. The last failure came from starting a phase A point from the
  previous phase B solution.
- Fix: each hold is 1 Mohm while its node floats and 1 Gohm while A2 drives it, the deck takes
  .option rshunt=1e12, and both phase A points are solved before either phase B point.
- Run: design/blockrun.py --system benches/swing_fast.sp at tt and benches/swing_lp.sp at
  ss_cold after each step. The errors fell to +0.0005% and -0.0024% at tt.

Swing bench on the extracted core
---------------------------------

- Symptom: in the first CI run with the swing rows (clean clone of commit ebef74d), swing_fast
  and swing_lp on the extracted core converged only at ss_cold. At tt and ff_hot every operating
  point failed Newton, dynamic and true gmin stepping and source stepping, and ngspice's
  transient fallback gave OUT 0.16 V above VREF for 1.5 V asked (-89%); the ff_hot runs then
  ran for over 20 minutes and were stopped with the CI run. The single runs before it, on the
  schematic at tt and ff_hot and extracted at ss_cold, had converged.
- Cause: the deck took ``.option klu``. With the same netlist and options, the default sparse
  solver converges the phase A point by dynamic gmin stepping at tt; the kit's own spiceinit
  notes that KLU does not yet work for every simulation. The transient fallback cannot stand in
  here, since the 1e9 H feedback inductor does not close the loop within its ramp.
- Fix: the swing deck uses the default solver, with the shunt kept.
- Run: the CI run's swing_fast and swing_lp decks at tt, ss_cold and ff_hot, rerun by ngspice
  with the one option changed: all twelve operating points converged without the fallback,
  gain errors within 0.012% and margins from 64.1 to 95.5 deg.

CA step at the hot crossings
----------------------------

- Symptom: ``make block-crossings``, run after the class-AB change, reads switches_tb's charge
  step on CA at -36.8, -44.9 and -40.8 uV input-referred at ff_hot_3v0_opposed, ff_hot_3v0_with
  and sf_hot_3v0, against the 30 uV budget of the block record. The previous record, made
  before the SA2 and SB2 dummies were resized in the R20 step, read +4.9 to +16.7 uV.
- Cause: the dummies were sized on switches_a2_tb, where A2 drives AOUT as in the macro, and
  switches_tb stands in for A2 with 1.21 V behind 5 kohm, so the two benches weigh SA2's charge
  differently.
  The switch block did not change in the class-AB step.
- Fix: none yet. The offset rows on the extracted core stay met, and signoff/pending lists the
  budget as switch_step_crossings.
- Run: ``make block-crossings`` on the schematic (30 runs, 3 misses).

Power-down current of the class-AB stage
----------------------------------------

- Symptom: in the CI run of commit 6b0ab25 (clean clone, extracted core) idd_pd read 0.70 uA at
  ff_hot, inside the 1 uA limit but against 1.8 nA with the class-A output stage.
- Cause: the power-down clamps held X1 at VSS and GP at VDDA, but left the floating pair's gates
  VBAP and VBAN to their diode stacks, which floated about 0.4 V inside the rails (3.18 and
  0.44 V, read from the power_down deck at ff_hot with the node voltages saved). The floating
  pair then conducted from GP into X1, through the two clamps.
- Fix: the floating pair's rows end in units that were dummies; they now switch VBAN to VSS
  (XMban_off, gate PD_H) and VBAP to VDDA (XMbap_off, gate PD_HB) in power-down, drawn as the
  same units with PD_H brought up from the clamp on Metal5.
- Run: power_down at ff_hot (signoff sim): 3.6 nA on the schematic with both switches, 4.6 nA
  with XMban_off alone, 107 nA with XMbap_off alone; extracted, 192 nA with XMban_off alone (VBAP
  still 0.39 V below VDDA) and 2.9 nA with both. wake_fast at tt, nominal models, extracted:
  settling 9.99 us and READY 17.99 us as before.

Operating points taken from ngspice's transient fallback
--------------------------------------------------------

- Symptom: in the CI runs of commits 6b0ab25 and c487933 the model bench at tt gave A1 a null ratio
  alpha1 of 6.4e-5 (0.1 by design) and a raw offset of -11.66 mV on mismatch sample 28, and the
  model settled to 158.9 mV where the transistors settled to 200.0 mV; model_wake still read 0.0%,
  because both crossed the band in the same clock period. azloop_fast at tt read N1 at 0.757 V
  with VNR at 1.19 V.
- Cause: in phase A N1 is held at VNR through 1 Mohm only. On the extracted core with the class-AB
  stage the operating point of phase_a (KLU) and of azloop_fast (default solver) failed gmin and
  source stepping at tt, and ngspice's transient op, a short transient whose end it takes as the
  operating point, left N1 0.44 V below VNR with CB still charging (0.22 uA through each half of
  CB, read with a 0 V source in series). The null pair was then driven to one side, and every AC
  figure of the deck was taken about that point. The runs' logs said so, and nothing read them.
- Fix: the azloop decks take a 1 Tohm shunt on every node, as the swing deck does. The scripts
  that run decks (benches/core_netlist.py, benches/model.py) now fail a run whose log says that
  the transient op started. With the shunt and the default solver, phase_a converged at tt but
  fell back at ss_cold and ff_hot, and the CI run of commit 020d8db failed model_wake there on that
  new check (and model_cb_tenth with it, which then had nothing to catch). phase_a now takes the
  shunt on KLU and holds each level shifter's two nodes at their levels through 10 kohm, as
  nodeset_shifters.inc does for the frozen-phase benches.
- Run: the CI run's phase_a deck rerun by ngspice in each variant. At tt with the shunt (default
  solver): N1 at VNR, out_from_n1 1.006 V/V, OUT 4.85 mV from VREF. With the shunt on KLU and the
  holds: no fallback at tt, ss_cold or ff_hot, out_from_n1 1.006, 1.009 and 1.004 V/V. signoff sim
  on the new decks: azloop_fast at tt N1 1.208 V and VNR 1.208 V, 85.8 deg; model at tt alpha1
  0.101, A1's raw offset +0.49 mV, the model settling to 200.0 mV against the transistors'
  199.98 mV (default solver with the shunt), and at ss_cold alpha1 0.101 and 199.98 against
  199.96 mV (KLU, shunt and holds); model_wake 0.0% at both.
