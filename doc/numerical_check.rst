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

Integration method and solver of the clocked benches
----------------------------------------------------

The offset, supply-current and wake benches override the configured method with trapezoidal
integration on the KLU solver (benches/include/clocked_solver.inc, which each deck includes), to cut CI time. Each clock
edge costs about 500 time steps of 25 to 40 ps while the non-overlap generator and the switches
move, and the PSP models' evaluation takes about 80% of the CPU time. We ran offset_fast and
offset_lp on the extracted core, mismatch sample 1, at tt and ss_cold, once as configured
(gear on Sparse 1.3) and once with the override, all eight runs side by side on the 8 cores
(scratch copies of signoff's run decks, ngspice's rusage).

==================  ===============  ===============  ============  ============
Run                 vos_uv, gear     vos_uv, trap     time, gear    time, trap
==================  ===============  ===============  ============  ============
offset_fast, tt     -1.96            -1.96            332 s         234 s
offset_fast, ss     -6.18            -6.15            330 s         236 s
offset_lp, tt       2.5              2.5              364 s         248 s
offset_lp, ss       0                0                373 s         258 s
==================  ===============  ===============  ============  ============

The figures agree to 0.03 uV and the runs take about 30% less time (a quarter fewer time
points and iterations). In offset_fast at tt and ss_cold, the 20 per-period means of OUT less
VREF from 22 to 62 us spread by less than 0.02 uV with either method (gear on KLU and trap on
KLU, from the runs' wrdata), so the mean does not drift with integration error at the edges.

The wake benches (wake_fast and wake_lp) took the same override after a paired run through
``signoff sim signoff/yerzo.toml wake_fast wake_lp --corner ff_hot`` on its three mismatch
samples, once with the decks as they were and once with the override, six runs side by side each
time. Every row read the same figures: settling 9.99 to 11.99 us, READY 17.99 us and 69.99 us,
READY after settling 6.00 to 8.00 us and 30.0 to 40.0 us, with READY's time within 0.3 ns.
The runs took 117 to 155 s against 162 to 210 s, and the six together 159 s against 214 s.

function_tt, where the sequencer runs as the kit's transistors, takes trapezoidal steps on
Sparse 1.3 (.option method=trap). KLU stopped its nominal run at 10 us (doc/failures.rst), and
the kit's logic cells once lost a flop's state under trap at the default reltol of 1e-3, which
is why the configuration holds reltol at 1e-4. Through ``signoff sim signoff/yerzo.toml
function_tt --corner tt`` (nominal, samples 1 and 2, three runs side by side) trap read -2.90,
-1.68 and -5.15 uV and READY at 17.99 us, against -2.92, -1.67 and -5.15 uV and 17.99 us in the
CI run of commit 6052b22 on gear. The runs took 409 to 431 s, against 515 to 523 s for the same
three on gear in an earlier run on this machine, on the core before SA2's dummy change.

On the core with the redrawn switch block and the cascoded level shifters, function_tt is back on
gear. Under trap mismatch sample 2 stopped at the CLK edge at 17 us (CI run of commit 2b80e69),
and under gear sample 1 stopped at the same edge. With 50 fF more on CLK and gear, a ``signoff
sim signoff/yerzo.toml function_tt --corner tt --samples 2`` on a copy ran all three through:
+0.5 uV nominal, +2.4 and -1.51 uV on samples 1 and 2, READY at 17.99 us.
