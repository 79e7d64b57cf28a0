Offset on mismatch samples
==========================

``make mc`` runs benches/offset_nulls_fast.sp and benches/offset_nulls_lp.sp (the offset_fast and
offset_lp stimulus, which also print the null nodes) at tt on signoff's mismatch samples 1 to 30,
through ``signoff sim design/crossings.toml``, on the extracted core (yerzo_bias and the output
buffers from their schematics). design/runs/mc_report.py reads the runs and writes the table and
the histogram below (build/mc/offset_mc.rst and build/mc/residual_histogram.png; the picture here
is a copy of the latter, made by that script). The run of 2026-12-24 took 273 to 440 s a sample.

.. image:: mismatch_histogram.png
   :width: 480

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
-------------

- Every one of the 60 samples holds the residual within the 100 uV limit. No sample failed.
- The nulling takes A1's spread from 870 to 980 uV sigma down to 1.0 to 1.5 uV. The residual is
  set by a term that every sample shares, +13.4 uV in the fast range and +18.4 uV in the
  low-power range at tt, not by mismatch.
- Against the 20 uV stretch goal: the fast range holds it on all 30 samples (worst 17.8 uV);
  the low-power range misses it on one sample, 17, at 21.5 uV. At ff_hot the shared term grows
  to about +30 uV (CI's offset rows and doc/corner_runs.rst), so the stretch rows miss there in
  both ranges.
