CI time
=======

CI aims at 30 minutes on 8 cores. Nearly all of it is the spec check of signoff/yerzo.toml,
which simulates the extracted core at three corners with the locked sample counts, and its three
planted faults. The build, the Python tests and signoff/yerzo_core.toml take about a minute
together (the checks of yerzo_core.toml add up to 34 s in the CI run of 71efcc6).

Where the time goes
-------------------

The table is from the CI run of commit 9696fec (.ci/run, clean clone, empty HOME, 2026-12-25),
read by design/run_times.py from the times at which signoff wrote each run's deck (or, for the
project's own commands, its header) and the last file under its folder. Times are with eight runs
side by side. That run took 2468 s in all: 2072 s for the spec check and 351 s for the faults.

=====================  ====  ============  ============
Bench                  Runs  Longest run   Core-minutes
=====================  ====  ============  ============
offset_fast            18    357 s         69.6
offset_lp              18    639 s         99.5
function_tt            3     531 s         25.3
wake_fast              9     129 s         17.7
wake_lp                9     179 s         21.2
model                  3     177 s         8.3
level_shifters         3     154 s         7.6
power_fast, _lp        2     281 s         8.0
swing_fast, swing_lp   6     32 s          2.9
the rest               24    50 s          4.1
=====================  ====  ============  ============

The spec check used 264 core-minutes, which cannot take less than 33 minutes on 8 cores. The swing
rows of the class-AB output stage add six short operating-point and AC runs, 2.9 core-minutes.
The CI runs of commits c487933 and 6b0ab25, with the same benches, took 2786 and 2683 s (spec check
2314 and 2250 s), and that of commit 7d91418, which draws the same layout by a refactored script,
took 2271 s (spec check 1910 s, faults 318 s) with the same figures, so the time varies by about
500 s between runs on this machine. The
three faults run side by side after the spec check, and model_cb_tenth sets their time: it draws
the layout again and runs the model bench at three corners, two at a time, and the transistor
wake-up is most of each corner. Each clock edge costs about 500 time steps of 25 to 40 ps while
the non-overlap generator and the switches move, and the PSP models' evaluation takes about 80%
of the CPU time (ngspice's rusage), so a run's time follows the number of clock edges that it
simulates.

What sets the floor, and stays:

- The locked rows ask for 5 mismatch samples at 3 corners in each range, 30 offset runs.
- The specification takes the offset as the mean over 20 clock periods after the null settles,
  62 us of simulation in the fast range and 300 us in the low-power range. The per-period means
  are flat to 0.02 uV from 22 us (doc/numerical_check.rst), so 4 periods would give the same
  figure at about half the cost, but the 20 periods are the specification's.
- Every row simulates the extracted netlist, about 2.4 times slower than the schematic.

The scheduler starts runs in the order of the rows, the locked ones first. In the CI run of 71efcc6 function_tt's two
mismatch samples belong to a row of the project's own, so they start last, at about 1340 s, and
run with the cores otherwise idle for the last 280 s of the spec check.

Attempts
--------

1. KLU in place of Sparse 1.3 on the long transients. On a 12 us copy of offset_fast (tt,
   sample 1, four runs side by side) it took 63 s against 88 s, with the same figure over the
   whole 62 us run (-1.96 uV). In function_tt it stopped the nominal run at 10 us
   (doc/failures.rst), so function_tt stays on Sparse 1.3.
2. Trapezoidal steps on KLU in the offset, supply-current and wake benches, with reltol at
   1e-4 as configured. The figures agree with gear to 0.03 uV and the wake times to 0.3 ns, and
   the runs take 27 to 30% less time with eight side by side (doc/numerical_check.rst). With
   attempts 1 and 2, CI went from 3710 s (the landing of commit 61077b3) to 2517 s (commit
   6052b22). The spec check took 3060 s in the CI run of commit 087b08a, before both, and
   2034 s in that of 6052b22.
3. Trapezoidal steps in function_tt, on Sparse 1.3, to shorten the tail that its last two runs
   make (since undone, doc/numerical_check.rst). Its three figures moved by at most 0.02 uV (doc/numerical_check.rst). In the CI run of
   commit 71efcc6 its longest run took 501 s against 632 s, the spec check 1850 s against
   2034 s, and CI 2342 s against 2517 s.

After those three attempts CI ran 39 minutes (commit 71efcc6). With the rows added since, it ran
42 minutes (commit 5e5ea11), and with the class-AB output stage and its swing rows 41 minutes
(commit 9696fec), above the 30 minutes aimed at, and signoff/pending lists it. The CI
run of commit 949e9e8, which changed only comments and documents, took 3230 s (spec check 2673 s,
faults 503 s) with the same figures, and that of commit 32772a2, documents only again, took about
3690 s (spec check 3078 s, faults 536 s) with the same figures; the time varies between runs on
this machine. What is
left to gain lies in the floor above: fewer or shorter offset runs, which the locked rows and the
specification's 20-period mean fix. Running the two configurations side by side would save
nothing, because the checks of yerzo_core.toml add up to 34 s.
