# Yerzo

Yerzo is an auto-zeroed precision op-amp hard macro for the laser power-control loop of an
optical transceiver, in IHP SG13G2 with sg13_hv MOS on 3.0 to 3.6 V over -40 to 85 C. It uses the
ICL7650 nulling-amplifier scheme: a main amplifier A1 amplifies the input at all times, and a
nulling amplifier A2 takes turns between nulling its own offset onto CA (phase A) and driving A1's
null input, held by CB (phase B). A 1.2 V sequencer in sg13g2_stdcell makes the phases from the
clock, releases the null reset after power-down and raises READY once the output has settled.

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

Every figure below comes from the whole `signoff run signoff/yerzo.toml` of `make check` in a
clean clone of commit f6fe570 on 2026-12-24 (.ci/run), unless a row names another run. The
circuit has not changed since that commit. In that run the drawn core, yerzo_core (A1, A2, the
switch block with CA and CB, the four level shifters), is simulated from its extracted netlist
(Magic, through signoff); the bias block, the output buffers and the sequencer's kit cells have
no layout and come from their SPICE netlists, so signoff marks every deck that holds them "on
the schematic". The rows of the null loops are command benches on the extracted core alone.
Where a row holds at several corners or seeds the worst value is given. The real-number model
does not exist yet, so no figure comes from it.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| offset_fast, residual offset, fast range | within 100 uV | +29.6 uV (+1.0 to +29.6) | ff_hot sample 1; tt, ss_cold, ff_hot, 5 seeds each | extracted core |
| offset_lp, residual offset, low-power range | within 100 uV | +31.8 uV (+9.1 to +31.8) | ff_hot sample 5; same 15 runs | extracted core |
| offset stretch goal (gates nothing) | within 20 uV | missed in both ranges at ff_hot (+29.6 and +31.8 uV); met at tt and ss_cold | as above | extracted core |
| function_tt, sequencer as transistors | within 100 uV | +13.7 uV | tt, nominal models | extracted core |
| function_tt_seeded (own row), the same on mismatch samples | within 100 uV | +14.9 uV (+11.5 and +14.9) | tt samples 1 and 2 | extracted core |
| function_tt_raw (own row), A1's offset before PHR release | at least 1 mV | 0.168 mV on sample 1, missed and listed; 2.133 mV on sample 2 | tt samples 1 and 2 | extracted core |
| wake_fast_settle, PD to OUT less VREF within 0.2 mV, mean of each clock period | at most 20 us | 11.99 us (9.99 to 11.99) | tt, ss_cold and ff_hot sample 2; 3 corners, 3 seeds | extracted core |
| wake_fast_ready, PD to READY | at most 20 us | 17.99 us | every run | extracted core |
| ready_after_settle_fast | at least 0 us | 6.00 us | ff_hot sample 2 | extracted core |
| ready_after_settle_lp | at least 0 us | 30.0 us | ff_hot and tt sample 2 | extracted core |
| wake_lp_ready (stretch) | at most 80 us | 69.99 us | every run | extracted core |
| gbw_fast | at least 5 MHz | 6.50 MHz (6.50 to 7.57) | ff_hot | extracted core |
| pm_fast | at least 55 deg | 70.8 deg | ff_hot | extracted core |
| pm_lp | at least 55 deg | 69.9 deg | ff_hot | extracted core |
| null_amp_pm_fast, null_amp_pm_lp | at least 55 deg | 85.4 deg, 86.7 deg | ff_hot | extracted core alone |
| null_loop_pm_fast, null_loop_pm_lp | at least 55 deg | 74.1 deg, 71.2 deg | ff_hot | extracted core alone |
| loop, null-amplifier and null-loop signs (own rows, R13), real part of the loop gain at the lowest frequency | at least 1 | 5.2e6, 5367, 1800 (worst of each kind) | ff_hot | as their loops |
| idd_fast, VDDA and IREF current | at most 0.5 mA | 0.312 mA | tt | extracted core |
| idd_lp | at most 0.12 mA | 0.0936 mA | tt | extracted core |
| idd_pd, power-down current | at most 1 uA | 0.0019 uA | ff_hot | extracted core |
| noise_fast, .noise estimate with phase B frozen, no sampled or folded noise | reported | 86.4 nV/rtHz at 1 kHz (77.4 to 93.2) | tt; ss_cold and ff_hot | extracted core |
| aout_cap (signoff/yerzo_core.toml), AOUT in reset, devices and wiring | at most 20 fF | 14.7 fF (13.9 to 14.7), of which 10.1 fF wiring | ss_cold; `signoff sim signoff/yerzo_core.toml aout_cap` at each corner | extracted core alone |

signoff/yerzo_core.toml holds the drawn core to the kit's DRC (zero errors), LVS against
cells/yerzo_core.spice and its blocks, and its AOUT row; its layout fault (a via left out on CB's
top plate) is caught by LVS. The model, model_wake, the sequencer's own bench and reset test, its
OpenROAD flow and two of the four planted faults are not built yet and are listed in
signoff/pending. The runs outside CI (mismatch, input range, duty cycle, PD phase, device
voltages, crossings) are in doc/.

CPU time of each bench in that run, with 8 runs at a time on 8 cores (the time from a run's deck
being written to its log's last write, by design/run_times.py):

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| function_tt | 3 | 586 s | 1674 s |
| offset_fast | 15 | 402 s | 5299 s |
| offset_lp | 15 | 369 s | 4921 s |
| wake_fast | 9 | 175 s | 1444 s |
| wake_lp | 9 | 175 s | 1419 s |
| power_fast, power_lp, power_down | 3 | 368 s | 701 s |
| AC and noise benches | 21 | 17 s | 177 s |
| all | 75 | | 15635 s (261 core-minutes) |

The whole spec check took 2308 s on 8 cores and CI as a whole 2327 s (39 minutes), against the
30 minutes that the specification aims at. The extracted core runs about 2.4 times slower than
its schematic did (6218 s for the same 75 runs): its netlist carries 1371 coupling and ground
capacitors. The offset runs exceed the 2 minutes and the wake runs the 1 minute that the plan
allows a run; function_tt stays inside its 10 minutes.

## Commands

```
make          # builds the sequencer (Icarus and a Yosys netlist on the kit's cells) and runs the
              # whole circuit at tt, printing its offset, wake times and currents
make check    # the Python tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs what the checks use and runs `make check`, then prints signoff/pending.

The project needs the `signoff` tool. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While rows or parts are pending it ends SIGNOFF OPEN.

Other make targets record runs outside CI: `level-shifter-crossings`, `block-crossings`,
`range-step`, `skew`, `reltol-check`, `gmid`, `input-range`, `duty`, `pd-phase`, `stress` and
`mc`, `null-loop-gains` (doc/corner_runs.rst, doc/mismatch.rst, doc/datasheet.rst) and
`model-records` (doc/model_records.rst). `make layout` draws the core into
build/layout/yerzo_core.gds and `make layout-picture` redraws doc/layout.png. `make flow` takes the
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
| measure/ | the wake-up timing, device-voltage and offset-statistics measurements (product code, tested in tests/) |
| design/ | gm/ID sweeps and tables, the block runner, the crossing scripts and the reports of the runs outside CI |
| tests/ | the Python tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the datasheet, the design review, design failures and the recorded runs outside CI |
