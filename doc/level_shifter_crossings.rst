Level shifter at every crossing
===============================

The level-shifter testbench (benches/blocks/level_shifter_tb.sp) was run on the schematic
at 32 crossings of process, temperature, VDDD and VDDA by
design/crossings/level_shifter.py, with resistor and capacitor corners typical.
A crossing passes when OUT reaches both rails, both delays stay below
50 ns and the static VDDA current stays below 100 nA in both states.

Summary
-------

- Worst delay: 3.85 ns at ss_+85C_vddd1.08_vdda3.0.
- Worst static VDDA current: 159 pA at ff_+85C_vddd1.08_vdda3.6.
- Failing crossings: none.

Results
-------

=======  ========  ========  ========  =========  =========  =====  =============  ============  ======
Process  Temp (C)  VDDD (V)  VDDA (V)  Rise (ns)  Fall (ns)  Flips  IDD high (pA)  IDD low (pA)  Result
=======  ========  ========  ========  =========  =========  =====  =============  ============  ======
sf       -40       1.08      3.0       1.09       2.73       1      0.2            0.2           pass
sf       -40       1.08      3.6       1.13       2.57       1      0.9            0.9           pass
sf       -40       1.32      3.0       0.77       2.25       1      0.2            0.2           pass
sf       -40       1.32      3.6       0.80       2.04       1      0.9            0.9           pass
sf       85        1.08      3.0       1.17       3.39       1      23.1           23.1          pass
sf       85        1.08      3.6       1.22       3.13       1      33.6           33.6          pass
sf       85        1.32      3.0       0.85       2.89       1      23.1           23.1          pass
sf       85        1.32      3.6       0.88       2.56       1      33.6           33.6          pass
fs       -40       1.08      3.0       0.96       2.84       1      0.0            0.0           pass
fs       -40       1.08      3.6       0.99       2.65       1      0.0            0.0           pass
fs       -40       1.32      3.0       0.66       2.35       1      0.0            0.0           pass
fs       -40       1.32      3.6       0.68       2.13       1      0.0            0.0           pass
fs       85        1.08      3.0       1.04       3.43       1      41.9           41.9          pass
fs       85        1.08      3.6       1.07       3.11       1      55.1           55.1          pass
fs       85        1.32      3.0       0.75       2.98       1      41.9           41.9          pass
fs       85        1.32      3.6       0.77       2.63       1      55.1           55.1          pass
ss       -40       1.08      3.0       1.18       3.23       1      0.0            0.0           pass
ss       -40       1.08      3.6       1.22       3.07       1      0.0            0.0           pass
ss       -40       1.32      3.0       0.84       2.56       1      0.0            0.0           pass
ss       -40       1.32      3.6       0.87       2.33       1      0.0            0.0           pass
ss       85        1.08      3.0       1.27       3.85       1      6.3            6.3           pass
ss       85        1.08      3.6       1.32       3.57       1      7.8            7.8           pass
ss       85        1.32      3.0       0.93       3.25       1      6.3            6.3           pass
ss       85        1.32      3.6       0.95       2.88       1      7.8            7.8           pass
ff       -40       1.08      3.0       0.87       2.44       1      1.2            1.2           pass
ff       -40       1.08      3.6       0.91       2.27       1      4.4            4.4           pass
ff       -40       1.32      3.0       0.59       2.06       1      1.2            1.2           pass
ff       -40       1.32      3.6       0.61       1.85       1      4.4            4.4           pass
ff       85        1.08      3.0       0.95       3.04       1      114.1          114.1         pass
ff       85        1.08      3.6       0.99       2.75       1      158.6          158.6         pass
ff       85        1.32      3.0       0.67       2.64       1      114.1          114.1         pass
ff       85        1.32      3.6       0.70       2.32       1      158.6          158.6         pass
=======  ========  ========  ========  =========  =========  =====  =============  ============  ======
