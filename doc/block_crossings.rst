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

- switches_tb at crossing 1 (ff_hot_3v0_opposed): dq_ca_uv = -36.8, limit abs <= 30
- switches_tb at crossing 2 (ff_hot_3v0_with): dq_ca_uv = -44.9, limit abs <= 30
- switches_tb at crossing 5 (sf_hot_3v0): dq_ca_uv = -40.8, limit abs <= 30

The lowest fast-range GBW of A1 is 5.91 MHz (main_amp_ac at crossing 1,
ff_hot_3v0_opposed), against the 5 MHz limit.

Main amplifier A1, fast range (main_amp_ac)
-------------------------------------------

===========  =====  =====  =====  =====  =====  =====  =====  ========
Figure       1      2      3      4      5      6      Limit  Result
===========  =====  =====  =====  =====  =====  =====  =====  ========
gbw_mhz      5.91   7.00   9.63   8.29   6.31   6.23   >= 5   met
pm_deg       84.3   76.1   77.3   86.8   79.6   80.3   >= 55  met
dc_gain_db   66.6   66.6   69.9   69.8   66.7   66.6   none   reported
alpha1       0.101  0.101  0.101  0.101  0.101  0.100  none   reported
alpha1_40mv  0.099  0.099  0.098  0.098  0.099  0.099  none   reported
vos_sys_uv   304.6  304.6  163.4  43.4   245.4  243.7  none   reported
idd_ua       181.0  181.0  182.1  172.5  178.3  178.0  none   reported
===========  =====  =====  =====  =====  =====  =====  =====  ========

Main amplifier A1, low-power range (main_amp_ac_lp)
---------------------------------------------------

===========  =====  =====  =====  =====  =====  =====  =====  ========
Figure       1      2      3      4      5      6      Limit  Result
===========  =====  =====  =====  =====  =====  =====  =====  ========
pm_deg       78.2   74.2   72.1   76.9   76.0   76.4   >= 55  met
gbw_mhz      1.69   2.05   3.03   2.50   1.83   1.81   none   reported
dc_gain_db   59.2   59.2   62.9   62.7   59.3   59.2   none   reported
alpha1       0.100  0.100  0.100  0.100  0.100  0.100  none   reported
alpha1_40mv  0.097  0.097  0.093  0.093  0.097  0.097  none   reported
vos_sys_uv   399.1  399.1  234.1  136.7  352.4  349.8  none   reported
idd_ua       48.7   48.7   49.5   45.7   47.7   47.6   none   reported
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

==============  =====  =====  =====  =====  =====  =====  ==========  =================
Figure          1      2      3      4      5      6      Limit       Result
==============  =====  =====  =====  =====  =====  =====  ==========  =================
gap_ab_ns       0.6    0.6    0.5    0.6    0.6    0.7    > 0         met
gap_ba_ns       0.6    0.6    0.5    0.6    0.6    0.7    > 0         met
gap_ra_ns       1.1    1.1    0.9    1.0    1.2    1.2    > 0         met
gap_br_ns       0.5    0.5    0.4    0.4    0.5    0.5    > 0         met
dq_cb_uv        -36.6  -44.7  -21.6  -20.6  -40.6  -26.1  abs <= 100  met
dq_cb_reset_uv  -5.2   -6.3   -9.3   -5.5   -5.2   -5.1   abs <= 100  met
dq_ca_uv        -36.8  -44.9  -21.7  -20.7  -40.8  -26.3  abs <= 30   missed at 1, 2, 5
t_reset_us      0.173  0.141  0.070  0.121  0.185  0.168  < 1         met
c_aout_ff       2.22   2.22   2.27   2.33   2.28   2.30   none        reported
idd_ua          0.85   0.85   0.98   0.75   0.81   0.80   none        reported
==============  =====  =====  =====  =====  =====  =====  ==========  =================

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
