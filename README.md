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

RESULTS_TABLE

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
