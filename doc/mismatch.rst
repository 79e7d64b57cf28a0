Offset on mismatch samples
==========================

``make mc`` runs benches/offset_nulls_fast.sp and benches/offset_nulls_lp.sp (the offset_fast and
offset_lp stimulus, which also print the null nodes) at tt on signoff's mismatch samples 1 to 30,
through ``signoff sim design/crossings.toml``, on the extracted core (yerzo_bias and the output
buffers from their schematics). design/runs/mc_report.py reads the runs and writes the table and
the histogram (build/mc/offset_mc.rst and build/mc/residual_histogram.png; the picture here is a
copy of build/mc_all/residual_histogram.png, made by that script for the current core).

Current core
------------

After SA2's NMOS dummy went to three quarters of the switch (doc/failures.rst), both ranges were
run again on all 30 samples on 2026-12-24. The fast range ran with gear on Sparse 1.3 (380 to
558 s a sample), the low-power range after the offset decks moved to trapezoidal steps on KLU
(doc/numerical_check.rst; 251 to 301 s a sample, seven side by side). The table is
``design/runs/mc_report.py build/mc_all --samples 30``, on a folder that links the two runs.

=====  ======================================  =======  =========  ==========  ==========  ============
Range  Quantity                                Samples  Mean (uV)  Sigma (uV)  Worst (uV)  Worst sample
=====  ======================================  =======  =========  ==========  ==========  ============
fast   A1 raw offset, OUT before PHR release   30       -168.2     869.6       -2133.1     2
fast   A1 raw offset from N1 less VNR (check)  30       -167.4     868.7       -2132.2     2
fast   A2 raw offset from N2 less VNR          30       61.1       729.5       1447.8      30
fast   Residual offset                         30       -3.2       1.6         -5.8        8
lp     A1 raw offset, OUT before PHR release   30       -133.6     983.5       -2335.4     2
lp     A1 raw offset from N1 less VNR (check)  30       -133.2     991.8       -2363.7     2
lp     A2 raw offset from N2 less VNR          30       39.5       759.8       1502.5      30
lp     Residual offset                         30       1.9        1.0         4.5         17
=====  ======================================  =======  =========  ==========  ==========  ============

Every sample holds the residual within 100 uV and within the 20 uV stretch goal, in both ranges.
Sample 17, which missed the stretch goal in the low-power range on the earlier core (21.5 uV), is
the worst there again at 4.5 uV.

.. image:: mismatch_histogram.png
   :width: 300

Earlier core, half-size dummy on SA2
------------------------------------

The same runs on the core before that change, both ranges, 273 to 440 s a sample:
=====  ======================================  =======  =========  ==========  ==========  ============
Range  Quantity                                Samples  Mean (uV)  Sigma (uV)  Worst (uV)  Worst sample
=====  ======================================  =======  =========  ==========  ==========  ============
fast   A1 raw offset, OUT before PHR release   30       -168.2     869.6       -2133.1     2
fast   A1 raw offset from N1 less VNR (check)  30       -167.4     868.7       -2132.5     2
fast   A2 raw offset from N2 less VNR          30       52.8       729.6       1439.4      30
fast   Residual offset                         30       13.4       1.5         17.8        17
lp     A1 raw offset, OUT before PHR release   30       -133.6     983.5       -2335.4     2
lp     A1 raw offset from N1 less VNR (check)  30       -133.3     991.9       -2364.5     2
lp     A2 raw offset from N2 less VNR          30       31.3       759.9       1494.4      30
lp     Residual offset                         30       18.4       1.0         21.5        17
=====  ======================================  =======  =========  ==========  ==========  ============

How the raw offsets are read: A1's is OUT less VREF over the gain of 10 in the last microsecond
before PHR release. A2's is N2 less VNR over the 20 clock periods after the null settles, times
alpha2, the gm of A2's null pair over its input pair's. The check row is the residual less alpha1
times N1 less VNR. The drawn core's devices carry no names to probe, so alpha1 = 0.100 and
alpha2 = 0.299 are the block benches' figures at tt (main_amp_ac and null_amp_ac after R11),
typed into the decks. The check row agrees with the direct reading within 1.3% on the worst
sample and within 1% in sigma, so N1 carries A1's offset with the right sign and ratio.

What it shows
~~~~~~~~~~~~~

- Every one of the 60 samples held the residual within the 100 uV limit. No sample failed.
- The nulling takes A1's spread from 870 to 980 uV sigma down to 1.0 to 1.5 uV. The residual was
  set by a term that every sample shares, +13.4 uV in the fast range and +18.4 uV in the
  low-power range at tt, not by mismatch. That term was mostly SA2's net charge on CA, which the
  wider dummy removed: the fast range's mean moved from +13.4 to -3.2 uV with the same spread.
- Against the 20 uV stretch goal the earlier core held the fast range on all 30 samples (worst
  17.8 uV) and missed the low-power range on sample 17 (21.5 uV); at ff_hot its shared term grew
  to about +30 uV.
