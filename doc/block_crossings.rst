Block testbenches at the crossings
==================================

The CI corners pair fast transistors with heat, high supply and small passives, and slow
transistors with cold, low supply and large passives. The crossings below break those
pairings. Each block testbench under benches/blocks/ was run once at every crossing on the
schematic, through design/blockrun.py, by design/crossings/blocks.py
(``make block-crossings``). Every value below comes from the schematic and is named by its
testbench and crossing number. The run folders are build/crossings/<bench>/<crossing>.

Crossings
---------

===  ===================  =======  ========  ========  ===  ===  ==========================================================
No.  Name                 Process  Temp (C)  VDDA (V)  Res  Cap  Case
===  ===================  =======  ========  ========  ===  ===  ==========================================================
1    ff_hot_3v0_opposed   ff       85        3.0       wcs  wcs  fast and hot at low supply, passives opposed
2    ff_hot_3v0_with      ff       85        3.0       bcs  bcs  fast and hot at low supply, passives with the transistors
3    ss_cold_3v6_opposed  ss       -40       3.6       bcs  bcs  slow and cold at high supply, passives opposed
4    ss_cold_3v0_with     ss       -40       3.0       wcs  wcs  slow and cold at low supply, passives with the transistors
5    sf_hot_3v0           sf       85        3.0       typ  typ  skewed, hot at low supply
6    fs_hot_3v0           fs       85        3.0       typ  typ  skewed, hot at low supply
===  ===================  =======  ========  ========  ===  ===  ==========================================================

Each figure is held to the limit of its block. We hold the unit currents of the bias block
within 10% of 5 uA (fast) and 1.25 uA (low power), which is our own tolerance and not a
limit of the specification, and its power-down current to the macro's 1 uA. Figures
without a limit are reported for comparison with the CI corners.

Misses
------

No figure misses its limit at any crossing.

The lowest fast-range GBW of A1 is 5.60 MHz (main_amp_ac at crossing 1,
ff_hot_3v0_opposed), against the 5 MHz limit.

Main amplifier A1, fast range (main_amp_ac)
-------------------------------------------

===========  =====  =====  =====  =====  =====  =====  =====  ========
Figure       1      2      3      4      5      6      Limit  Result
===========  =====  =====  =====  =====  =====  =====  =====  ========
gbw_mhz      5.60   6.62   9.02   7.75   5.98   5.91   >= 5   met
pm_deg       81.1   73.2   74.4   83.9   76.7   77.3   >= 55  met
dc_gain_db   71.7   71.7   75.1   75.1   71.8   71.8   none   reported
alpha1       0.101  0.101  0.101  0.101  0.101  0.100  none   reported
alpha1_40mv  0.099  0.099  0.098  0.098  0.099  0.099  none   reported
vos_sys_uv   38.3   38.3   1.8    2.1    36.5   37.7   none   reported
idd_ua       209.4  209.4  209.5  209.2  209.3  209.3  none   reported
===========  =====  =====  =====  =====  =====  =====  =====  ========

Main amplifier A1, low-power range (main_amp_ac_lp)
---------------------------------------------------

===========  =====  =====  =====  =====  =====  =====  =====  ========
Figure       1      2      3      4      5      6      Limit  Result
===========  =====  =====  =====  =====  =====  =====  =====  ========
pm_deg       75.8   71.9   69.2   74.2   73.8   74.2   >= 55  met
gbw_mhz      1.61   1.94   2.87   2.38   1.74   1.73   none   reported
dc_gain_db   64.5   64.5   68.1   68.1   64.7   64.5   none   reported
alpha1       0.100  0.100  0.100  0.100  0.100  0.100  none   reported
alpha1_40mv  0.097  0.097  0.093  0.093  0.097  0.097  none   reported
vos_sys_uv   90.9   90.9   41.5   41.6   88.7   90.4   none   reported
idd_ua       52.4   52.4   52.5   52.4   52.4   52.4   none   reported
===========  =====  =====  =====  =====  =====  =====  =====  ========

Nulling amplifier A2 (null_amp_ac)
----------------------------------

=================  =====  =====  =====  =====  =====  =====  =====  ========
Figure             1      2      3      4      5      6      Limit  Result
=================  =====  =====  =====  =====  =====  =====  =====  ========
gain_db_fast       86.2   86.2   90.6   90.5   87.1   86.6   >= 74  met
loop_pm_deg_fast   86.0   86.0   86.0   86.0   86.0   86.1   >= 55  met
loop_ugf_khz_fast  525    525    686    685    521    510    none   reported
alpha2_fast        0.299  0.299  0.299  0.299  0.299  0.299  none   reported
gm_us_fast         110.6  110.6  144.6  144.4  109.7  107.5  none   reported
step_tau_ns_fast   307    307    235    235    310    315    none   reported
idd_ua_fast        55.2   55.2   55.2   55.0   55.1   55.1   none   reported
ipd_na_fast        0.078  0.078  0.000  0.000  0.029  0.020  none   reported
gain_db_lp         93.6   93.6   95.6   95.5   94.1   93.8   >= 74  met
loop_pm_deg_lp     87.1   87.1   86.9   86.9   87.1   87.2   >= 55  met
loop_ugf_khz_lp    191    191    265    264    189    186    none   reported
alpha2_lp          0.299  0.299  0.299  0.299  0.299  0.299  none   reported
gm_us_lp           40.1   40.1   55.8   55.7   39.8   39.1   none   reported
step_tau_ns_lp     843    843    607    608    849    862    none   reported
idd_ua_lp          13.9   13.9   13.9   13.8   13.9   13.9   none   reported
ipd_na_lp          0.078  0.078  0.000  0.000  0.029  0.020  none   reported
=================  =====  =====  =====  =====  =====  =====  =====  ========

Switch network (switches_tb)
----------------------------

==============  =====  =====  =====  =====  =====  =====  ==========  ========
Figure          1      2      3      4      5      6      Limit       Result
==============  =====  =====  =====  =====  =====  =====  ==========  ========
gap_ab_ns       0.6    0.6    0.5    0.6    0.6    0.7    > 0         met
gap_ba_ns       0.6    0.6    0.5    0.6    0.6    0.7    > 0         met
gap_ra_ns       1.1    1.1    0.9    1.0    1.2    1.2    > 0         met
gap_br_ns       0.5    0.5    0.4    0.4    0.5    0.5    > 0         met
dq_cb_uv        14.4   16.9   4.9    13.3   14.7   10.2   abs <= 100  met
dq_cb_reset_uv  -5.7   -6.9   -9.5   -5.6   -5.6   -5.5   abs <= 100  met
dq_ca_uv        14.3   16.7   4.9    13.2   14.5   10.0   abs <= 30   met
t_reset_us      0.173  0.141  0.070  0.121  0.185  0.168  < 1         met
c_aout_ff       2.22   2.22   2.27   2.33   2.28   2.30   none        reported
idd_ua          0.85   0.85   0.98   0.75   0.81   0.80   none        reported
==============  =====  =====  =====  =====  =====  =====  ==========  ========

Bias block (bias_tb)
--------------------

==============  =====  =====  =====  =====  =====  =====  ==============  ========
Figure          1      2      3      4      5      6      Limit           Result
==============  =====  =====  =====  =====  =====  =====  ==============  ========
i_unit_p_ua     5.107  5.070  5.041  5.060  5.061  5.074  4.5 to 5.5      met
i_unit_n_ua     5.178  5.141  5.088  5.107  5.112  5.138  4.5 to 5.5      met
i_unit_p_lp_ua  1.285  1.276  1.269  1.273  1.273  1.277  1.125 to 1.375  met
i_unit_n_lp_ua  1.325  1.316  1.301  1.305  1.306  1.314  1.125 to 1.375  met
vnr             1.335  1.120  1.084  1.287  1.221  1.225  none            reported
gm_vnr_us       233.6  233.3  299.3  297.6  228.8  231.8  >= 100          met
dvnr_range_mv   0.000  0.000  0.000  0.000  0.000  0.000  abs < 1         met
dvnr_peak_mv    0.818  0.658  0.662  0.815  0.707  0.734  none            reported
t_vnr_us        0.368  0.163  0.303  0.345  0.170  0.298  < 1             met
idd_pd_na       0.171  0.171  0.000  0.000  0.056  0.066  <= 1000         met
idd_ua          40.6   40.4   40.3   40.4   40.4   40.5   none            reported
idd_lp_ua       25.4   25.3   25.2   25.2   25.2   25.3   none            reported
==============  =====  =====  =====  =====  =====  =====  ==============  ========
