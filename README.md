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

Every figure below comes from the schematic (no layout is drawn yet), from the whole signoff run
of `make check` in a clean clone on 2026-12-24, unless a row names another run. Where a row holds at
several corners or seeds the worst value is given. The real-number model does not exist yet, so no
figure comes from it.

| Row | Limit | Figure | Where |
|---|---|---|---|
| offset_fast, residual offset, fast range | within 100 uV | -44.9 uV (-44.86 to -37.64) | ff_hot sample 2; tt, ss_cold, ff_hot, 5 seeds each |
| offset_lp, residual offset, low-power range | within 100 uV | -11.9 uV (-11.91 to -9.98) | tt sample 2; same 15 runs |
| offset stretch goal | within 20 uV | missed in the fast range (-44.9 uV), met in the low-power range | as above |
| function_tt, sequencer as transistors | within 100 uV | -40.9 uV | tt, nominal models |
| function_tt_seeded (own row), the same on mismatch samples | within 100 uV | -43.3 uV (-41.2 and -43.3) | tt samples 1 and 2 |
| function_tt_raw (own row), main amplifier's offset before PHR release | at least 1 mV | 0.642 mV, missed and pending; 1.240 mV on sample 2 | tt samples 1 and 2 |
| wake_fast_settle, PD to 0.1% | at most 20 us | 9.42 us (5.68 to 9.42) | ff_hot sample 2; 3 corners, 3 seeds |
| wake_fast_ready, PD to READY | at most 20 us | 17.99 us | every run |
| ready_after_settle_fast | at least 0 us | 8.57 us | ff_hot sample 2 |
| ready_after_settle_lp | at least 0 us | 41.2 us | ff_hot sample 2 |
| wake_lp_ready (stretch) | at most 80 us | 69.99 us | every run |
| gbw_fast | at least 5 MHz | 6.53 MHz (6.53 to 7.60) | ff_hot |
| pm_fast | at least 55 deg | 71.2 deg | ff_hot |
| pm_lp | at least 55 deg | 69.8 deg | ff_hot |
| null_amp_pm_fast, null_amp_pm_lp | at least 55 deg | 85.9 deg, 87.1 deg | ff_hot |
| null_loop_pm_fast, null_loop_pm_lp | at least 55 deg | 73.1 deg, 67.5 deg | ff_hot |
| idd_fast, VDDA and IREF current | at most 0.5 mA | 0.312 mA | tt |
| idd_lp | at most 0.12 mA | 0.0935 mA | tt |
| idd_pd, power-down current | at most 1 uA | 0.0025 uA | ff_hot |
| noise_fast, .noise estimate with phase B frozen | reported | 86.4 nV/rtHz at 1 kHz (77.4 to 93.2) | tt; ss_cold and ff_hot |

The gbw_fast, pm_fast and pm_lp rows ask for the extracted core. Until the core is drawn they are
judged on the schematic, and signoff/pending says so. The model, model_wake, the sequencer's own
bench and reset test, its OpenROAD flow and three of the four planted faults are not built yet and
are listed there too.

CPU time of each bench in that run, with 8 runs at a time on 8 cores (the time from a run's deck
being written to its log's last write, by design/run_times.py):

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| function_tt | 3 | 389 s | 1076 s |
| offset_fast | 15 | 124 s | 1686 s |
| offset_lp | 15 | 154 s | 2062 s |
| wake_fast | 9 | 69 s | 555 s |
| wake_lp | 9 | 61 s | 526 s |
| power_fast, power_lp, power_down | 3 | 144 s | 281 s |
| AC and noise benches | 21 | 3 s | 33 s |
| all | 75 | | 6218 s (104 core-minutes) |

The whole spec check took 983 s on 8 cores. The longest offset runs exceed the 2 minutes and the
wake runs the 1 minute that the plan allows a run, while the total stays within its 150
core-minutes.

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
`range-step`, `skew`, `reltol-check` and `gmid`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, yerzo_core and yerzo_analog above them |
| rtl/ | the sequencer in SystemVerilog, and the script that writes its Yosys netlist as SPICE |
| benches/ | plain ngspice decks for every row, and the block testbenches under benches/blocks/ |
| measure/ | the wake-up timing measurement (product code, tested in tests/) |
| design/ | gm/ID sweeps and tables, the block runner and the crossing scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review, design failures and the recorded runs outside CI |
