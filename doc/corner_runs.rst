Runs outside CI at the ends of the operating range
==================================================

Each run below is a make target that calls ``signoff sim design/crossings.toml`` with its own
parameters, so the kit's corner libraries come from signoff and the drawn core is simulated from
its extracted netlist (yerzo_bias and the output buffers from their schematics), except where a
run says otherwise. The runs of 2026-12-24 were made on the core drawn by layout/yerzo_core.py
after the repairs R9 to R13; build/TARGET/runs holds each run's deck and log. Corners are those
of signoff/yerzo.toml: ss_cold is ss, 3.0 V, -40 C, VDDD 1.08 V, passives wcs; ff_hot is ff,
3.6 V, 85 C, VDDD 1.32 V, passives bcs.

Every run below was made again on 2026-12-24 and 2026-12-25 after SA2's NMOS dummy went from
half to three quarters of the switch (doc/failures.rst), with the offset and wake decks on
trapezoidal steps and KLU (doc/numerical_check.rst). The change moved the residual offset; the
PD-phase and stress runs came out the same as on the earlier core. Limits are the
specification's: 100 uV residual offset, 20 us to READY in the fast range, READY never before
the output settles.

Input common mode (make input-range)
------------------------------------

offset_nulls_fast and offset_nulls_lp (offset_fast and offset_lp with VREF adjustable) with VREF
and the input at 0.5 V and at 1.5 V, nominal models (no mismatch sample), design/runs/listing.py.
Raw is A1's offset before PHR release; N1 and N2 less VNR are the stored nulls.

=====  =======  ========  =============  ===========  ==============  ==============
Range  Corner   VREF (V)  Residual (uV)  A1 raw (uV)  N1-VNR (mV)     N2-VNR (mV)
=====  =======  ========  =============  ===========  ==============  ==============
fast   ss_cold  0.5       -4.58          +19.28       -0.261          +0.038
fast   ss_cold  1.5       -8.30          -8.30        +0.019          +0.066
fast   ff_hot   0.5       +5.57          +86.59       -0.813          +0.191
fast   ff_hot   1.5       +3.20          +22.60       -0.173          +0.186
lp     ss_cold  0.5       +0.07          +59.04       -0.593          +0.028
lp     ss_cold  1.5       -0.60          +30.10       -0.301          +0.030
lp     ff_hot   0.5       +5.87          +126.07      -1.208          +0.157
lp     ff_hot   1.5       +5.40          +74.30       -0.685          +0.146
=====  =======  ========  =============  ===========  ==============  ==============

All eight runs hold the residual within 100 uV and within the 20 uV stretch goal. The common
mode moves the residual by at most 3.7 uV (fast range, ss_cold). Each run took 222 to 287 s,
eight side by side. On the earlier core the same runs read +1.90 to +30.86 uV, and the ff_hot
runs missed the stretch goal.

Clock duty cycle (make duty)
----------------------------

offset_fast and wake_fast with CLK high for 40% and 60% of its period (``--at duty``), nominal
models, design/runs/listing.py.

============  =======  ====  =============  ===========  ============  ==========
Bench         Corner   Duty  Residual (uV)  Raw (uV)     Settled (us)  READY (us)
============  =======  ====  =============  ===========  ============  ==========
offset_fast   ss_cold  0.4   -5.63          +1.8
offset_fast   ss_cold  0.6   -9.7           +1.8
offset_fast   ff_hot   0.4   +2.7           +37.9
offset_fast   ff_hot   0.6   +1.7           +37.9
wake_fast     ss_cold  0.4                               9.99          17.992
wake_fast     ss_cold  0.6                               9.99          17.992
wake_fast     ff_hot   0.4                               11.99         17.991
wake_fast     ff_hot   0.6                               9.99          17.991
============  =======  ====  =============  ===========  ============  ==========

Every run holds its limits: residual within 100 uV (and within the 20 uV stretch goal), READY at
17.99 us against 20 us, and READY 6.0 to 8.0 us after the output settles. The duty cycle moves
the residual by at most 4.1 uV (ss_cold). The 40% duty at ff_hot settles one clock period later
than the 60% duty, which leaves 6.0 us between settling and READY, the least of these runs; the
wake figures are the same as on the earlier core. Each run took 174 to 257 s.

PD against the clock phase (make pd-phase)
------------------------------------------

wake_fast at tt on the nominal models with PD falling at eight phases of the 2 us clock, 10 ns
to 1.76 us after a rising edge; design/runs/pd_phase.py judges settling on OUT less VREF per
clock period against the 0.2 mV band (R12) and fails where READY comes first.

=============  ===================  ============  ==========  =======================
PD falls (us)  after CLK rise (ns)  settled (us)  READY (us)  READY less settled (us)
=============  ===================  ============  ==========  =======================
2.010          10                   9.99          17.99       8.00
2.260          260                  9.74          17.74       8.00
2.510          510                  9.49          17.49       8.00
2.760          760                  9.24          17.24       8.00
3.010          1010                 8.99          16.99       8.00
3.260          1260                 8.74          16.74       8.00
3.510          1510                 8.49          16.49       8.00
3.760          1760                 8.24          16.24       8.00
=============  ===================  ============  ==========  =======================

READY never comes before settling; it follows settling by 8.00 us at every phase, because both
are counted from the same clock edge after PD. The latest READY, 17.99 us, is for PD falling just
after a rising edge. Each run took 148 to 161 s, eight side by side.

Voltages across the devices (make stress)
-----------------------------------------

stress_wake_fast (wake_fast with every inner node saved) at ff_hot on the schematic, whose
device names the listing needs; measure/stress.py lists every sg13_hv device whose gate-source,
gate-drain or drain-source voltage passes 3.3 V at any simulator time point, with its size.
The full listing is build/stress/device_stress.rst. The run below was made on 2026-12-25 on the
schematic of the class-AB A1 (doc/design_review.rst, R15), with the redesigned level shifters and
the input switches at 0.6 and 1.2 um; its summary, for the datasheet:

- 155 of the 239 sg13_hv devices see more than 3.3 V between two terminals at 3.6 V: 96 in the
  switch block, 32 in the level shifters, 11 in A2, 9 in the bias block and 7 in A1. Every one
  with its gate on the full VDDA swing is at least 0.6 um long (NMOS) or 0.5 um (PMOS), the
  lengths to which the kit's 3.3 V rating applies.
- A1's new devices in the listing are the floating pair (XMab_p, XMab_n, 3.62 V drain to source
  in power-down, with GP clamped to VDDA and X1 to VSS), the GP clamp and one bias sink. The
  output devices do not appear.
- The level shifters' devices see at most 3.664 V, which is VDDA + 0.064 V. Their internal nodes
  no longer leave the rails by more than a few tens of millivolts, and the 0.45 um pull-downs sit
  under their cascodes, so none of them appears in the listing. The earlier shifter reached
  4.10 V, from a 0.5 V undershoot of NODE_SET below VSS.
- The largest peaks are in the switch block: 3.917 V drain to source on the NMOS of the phase
  NOR gates (xmwa_n2, xmwb_n2) and 3.885 V gate to source, as in the earlier runs. A2's largest
  is 3.827 V gate to drain on its cascode sink in power-down.

No limit of the specification bounds these voltages. The level shifters are bounded by the
project's row shifter_over_vdda (level_shifters bench, extracted core). The switch block's
peaks are stated in the datasheet as they stand and listed in signoff/pending.

Block and level-shifter crossings
---------------------------------

``make block-crossings`` and ``make level-shifter-crossings`` were run again on the schematic
after the repairs; their tables are doc/block_crossings.rst and doc/level_shifter_crossings.rst.

- Block crossings: 30 runs, no figure misses its limit. The switch block's non-overlap gaps are
  0.4 to 1.2 ns at every crossing (27.5 to 41.4 ns before R9), and A1's null ratio alpha1 is
  0.100 to 0.101 in both ranges (0.100 to 0.120 before R11). The lowest fast-range GBW of A1
  alone is 5.60 MHz, at ff, 85 C, 3.0 V with passives opposed.
- Level shifter: 32 crossings, none failing. After the redesign of 2026-12-25 the worst delay is
  7.51 ns (3.89 ns before), the least margin 2.37 (ss, -40 C, VDDD 1.08 V, VDDA 3.6 V; 2.42 at
  sf), and no device sees more than VDDA + 0.055 V.
