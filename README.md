# Yerzo

Yerzo is an auto-zeroed precision op-amp hard macro for the laser power-control loop of an
optical transceiver, in IHP SG13G2 with sg13_hv MOS on 3.0 to 3.6 V over -40 to 85 C. It uses the
ICL7650 nulling-amplifier scheme: a main amplifier A1 amplifies the input at all times, and a
nulling amplifier A2 takes turns between nulling its own offset onto CA (phase A) and driving A1's
null input, held by CB (phase B). A 1.2 V sequencer in sg13g2_stdcell makes the phases from the
clock, releases the null reset after power-down and raises READY a programmed number of clock
periods later.

```
            +------------------------------- yerzo_analog -------------------------------+
 INP ------>|--+-----------------------------------------+                               |
 INN ------>|--|--+---------------------------+          |        +----------------+     |
            |  |  |   +--------------------+  |          +------->|                |     |
            |  |  +-->| yerzo_switches     |  +----------------->|  yerzo_main_amp |---->|---> OUT
            |  +----->|  SA1 SB1 SA2 SB2   |------- N1 (CB) ---->|  (A1, null N1) |     |
            |         |  SRA SRB, CA, CB   |                     +----------------+     |
            |         |  non-overlap gen.  |<--AOUT--+                                  |
            |         +--------------------+   AP,N2 |                                  |
            |               ^  ^               +----------------+                       |
            |   PH_H, PHR_H |  |      VNR ---->| yerzo_null_amp |                       |
            |  +------------+--+----+          |  (A2, null N2) |                       |
            |  | 4 x level shifter  |          +----------------+                       |
            |  +--------------------+                ^ VBP VBN VNR                      |
            |      ^ PH PHR PD RANGE        +--------------------+                      |
            |      |  (kit buffers)         |     yerzo_bias     |<--------------------------- IREF
            +------|------------------------+--------------------+----------------------+
                   |
 CLK, PD, RANGE, WAKE[3:0] --> yerzo_sequencer (rtl/yerzo_sequencer.sv) --> READY
```

## Results

doc/datasheet.rst is the datasheet; this table follows it. The figures come from the whole
`signoff run signoff/yerzo.toml` of .ci/run in a clean clone of commit 9696fec on 2026-12-25,
unless a row names another run. In that run the drawn core (A1, A2, the switch block with CA and
CB, the four level shifters) is simulated from its extracted netlist; the bias block, the kit's
buffers and the sequencer's kit cells come from their SPICE netlists, so signoff marks the decks
that hold them "on the schematic". Worst values over tt, ss_cold and ff_hot and the seeds given.
The offset and swing decks drive INP through 10 kohm, the sense network of a power-control loop,
with 1 pF on each input pin (OUT's spikes grow with less). loop_fast and loop_lp drive INP
through 1 kohm with no pin capacitance, and the margin falls as the source resistance rises, so
for a 10 kohm source the swing rows' margins apply.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| offset_fast | within 100 uV | +10.3 uV (-0.41 to +10.3) | offset_fast, 3 corners x 5 samples | extracted |
| offset_lp | within 100 uV | +10.0 uV (+2.5 to +10.0) | offset_lp, 3 corners x 5 samples | extracted |
| offset stretch, both ranges | within 20 uV | met (+10.3 and +10.0 uV) | as above | extracted |
| offset_fast_1k, offset_lp_1k (own) | within 100 uV | +6.0 uV, +7.5 uV | offset decks with 1 kohm at INP, 3 corners, nominal models | extracted |
| out_ripple_fast, _lp (own) | at most 1 mV | 0.199 mV, 0.071 mV | OUT peak to peak over the offset window, 3 corners x 5 samples | extracted |
| function_tt | within 100 uV | +0.9 uV | function_tt, tt, sequencer as transistors | extracted |
| function_tt_seeded (own) | within 100 uV | +5.2 uV (+5.2 and +1.6) | function_tt, tt samples 1 and 2 | extracted |
| function_tt_raw (own) | at least 1 mV | 3.91 mV on sample 1; 0.581 mV on sample 2, a listed miss | function_tt | extracted |
| wake_fast_settle | at most 20 us | 11.99 us (5.99 to 11.99) | wake_fast, 3 corners x 3 samples | extracted |
| wake_fast_ready | at most 20 us | 17.99 us | wake_fast | extracted |
| ready_after_settle_fast, _lp | at least 0 us | 6.00 us, 30.0 us | wake_fast, wake_lp | extracted |
| wake_lp_ready (stretch) | at most 80 us | 69.99 us | wake_lp | extracted |
| gbw_fast | at least 5 MHz | 6.86 MHz (6.86 to 8.06) | loop_fast | extracted |
| pm_fast, pm_lp | at least 55 deg | 74.1 deg, 72.6 deg | loop_fast, loop_lp | extracted |
| null_amp_pm_fast, _lp | at least 55 deg | 85.4 deg, 86.7 deg | azloop_fast, azloop_lp | extracted core alone |
| null_loop_pm_fast, _lp | at least 55 deg | 74.2 deg, 71.9 deg | nullloop_fast, nullloop_lp | extracted core alone |
| loop, null-amplifier and null-loop signs (own) | at least 1 | 3.0e6, 5362, 1781 (worst of each kind) | the loop benches | as their loops |
| swing_high_fast, swing_low_fast (own) | within 0.1% | +0.0026%, -0.0078% | swing_fast: gain of 10 into 10 kohm and 10 pF, OUT at VREF + 1.5 V and VREF - 0.5 V | extracted |
| swing_high_lp, swing_low_lp (own) | within 0.1% | +0.0039%, -0.0117% | swing_lp | extracted |
| pm_swing_high_fast, pm_swing_low_fast (own) | at least 55 deg | 83.2 deg, 64.1 deg | swing_fast, unity feedback at each end | extracted |
| pm_swing_high_lp, pm_swing_low_lp (own) | at least 55 deg | 84.0 deg, 70.6 deg | swing_lp | extracted |
| idd_fast, idd_lp | 0.5 mA, 0.12 mA | 0.295 mA, 0.1039 mA | power_fast, power_lp, tt | extracted |
| idd_pd | at most 1 uA | 2.9 nA | power_down, ff_hot | extracted |
| noise_fast (.noise estimate) | reported | 87.5 nV/rtHz at 1 kHz (78.3 to 94.3) | noise_fast | extracted |
| model_wake | within 15% | 0.0% at every corner, the same 2 us clock period (one period is 17 to 20% of the settling time; R14 open) | model, sample 28 | model against extracted |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | sequencer (Verilator, Icarus) | RTL and model |
| flow_setup, flow_hold | at least 0 | 599.47 ns, 0.126 ns | sequencer_flow | routed sequencer |
| flow_route, flow_antenna | 0 | 0, 0 | sequencer_flow | routed sequencer |
| shifter_over_vdda (own) | at most 0.1 V | 0.0825 V (0.0298 to 0.0825) | level_shifters, 3 corners | extracted |
| shifter_margin (own) | at least 2 | 3.41 (3.41 to 7.55) | level_shifters | extracted |
| aout_cap (yerzo_core.toml) | at most 20 fF | 14.57 fF (13.83 to 14.57) | aout_cap, 3 corners, signoff/yerzo_core.toml in the same CI run | extracted core alone |

A1's output stage is a floating class-AB stage, so OUT holds the gain-of-10 stage from VREF - 0.5 V
to VREF + 1.5 V into the rated load in both ranges (the swing rows). The schematic and the
extracted core agree on offset_fast's deck at tt with 10 kohm: -1.04 and +0.31 uV in a record
over 22 to 42 us (signoff sim, nominal models, on the class-A core; the schematic run still had
the earlier level shifters), where they read -36.18 and +106.4 uV before the switch block was
redrawn (doc/design_review.rst, R20). `make coupling` shows no logic line above 0.76 fF to INP or
INN (12.21 fF from ph_h before; doc/layout.rst).

The planted faults were caught in that run: miller_cap_tenth by pm_fast (-4.57 deg), model_cb_tenth
by model_wake (-20.0%) and ready_from_pd by sequencer_bench (156 failures). signoff/yerzo.toml ends
SIGNOFF OPEN on function_tt_raw, a listed miss. signoff/yerzo_core.toml ends SIGNOFF PASS and catches
its layout fault, cb_top_via_missing, by LVS.

CI took 2468 s (41 minutes) on 8 cores, of which 2072 s for the spec check and 351 s for the
faults, against the 30 minutes aimed at; signoff/pending lists it. doc/ci_time.rst gives the time
of each bench, the attempts that took CI down from 3710 s, and the floor that the locked sample
counts and the 20-period offset mean leave on 8 cores.

## Commands

```
make          # builds the sequencer (Icarus and a Yosys netlist on the kit's cells), draws the core
              # and runs the whole circuit at tt, printing its offset, wake times and currents with
              # the corner and netlists that signoff reports for them
make check    # the Python tests, then signoff run on each configuration in signoff/
```

Both commands first install the Python packages in requirements.txt with pip. The EDA tools, the
kit and KLayout's Python module must already be on the machine. `.ci/run` checks for them,
installs the same requirements.txt and runs `make check`, then prints signoff/pending.

The project needs the `signoff` tool. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While rows or parts are pending it ends SIGNOFF OPEN.

Other make targets record runs outside CI: `level-shifter-crossings`, `block-crossings`,
`range-step`, `skew`, `reltol-check`, `gmid`, `input-range`, `duty`, `pd-phase`, `stress` and
`mc`, `null-loop-gains` (doc/corner_runs.rst, doc/mismatch.rst, doc/datasheet.rst) and
`model-records` and `ripple-record` (doc/model_records.rst). `make layout` draws the core into
build/layout/yerzo_core.gds, `make layout-picture` redraws doc/layout.png and `make coupling`
prints every logic line's coupling to the analog nets in the extracted core (doc/layout.rst). `make flow` takes the
sequencer through the stock OpenROAD flow (flow/README.md), `make sequencer-bench` runs its
testbench and reset test, and `python3 design/datasheet_plots.py` redraws the datasheet's curves
from a signoff run in build/ and the null-loop sweep.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, yerzo_core and yerzo_analog above them |
| rtl/ | the sequencer in SystemVerilog, and the script that writes its Yosys netlist as SPICE |
| tb/ | the sequencer's self-checking testbench (Verilator) and reset test (Icarus), and the model's record testbench |
| model/ | the real-number model, its d_cosim top and the long-record script |
| flow/ | the sequencer's OpenROAD flow configuration, SDC and bench |
| benches/ | plain ngspice decks for every row, and the block testbenches under benches/blocks/ |
| layout/ | the gdstk script that draws yerzo_core from the kit's PCells, a file a block, and the picture script |
| measure/ | the wake-up timing, device-voltage, offset-statistics and coupling measurements (product code, tested in tests/) |
| design/ | gm/ID sweeps and tables, the block runner, the crossing scripts and the reports of the runs outside CI |
| tests/ | the Python tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the datasheet, the design review, design failures and the recorded runs outside CI |
