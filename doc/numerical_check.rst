Numerical check
===============

The transient benches run with method=gear and reltol=1e-4 (spice.options in
signoff/yerzo.toml). To see whether that tolerance moves the main figure, offset_fast was run at
tt on the nominal models once as configured and once with reltol=1e-5, through
``make reltol-check`` (design/reltol_check.py), last on 2026-12-24 after the bench's pin loads were added. Both runs are on the schematic, with the sequencer
from its RTL in d_cosim.

========================  ===========
Run                       vos_uv
========================  ===========
reltol 1e-4               -41.23
reltol 1e-5               -41.31
========================  ===========

The change is -0.08 uV, far below the 100 uV limit and the 20 uV stretch goal, so reltol=1e-4 is
kept for every run.
