Level shifter at every crossing
===============================

The level-shifter testbench (benches/blocks/level_shifter_tb.sp) was run on the schematic
at 32 crossings of process, temperature, VDDD and VDDA by
design/crossings/level_shifter.py, with resistor and capacitor corners typical.
A crossing passes when OUT reaches both rails, both delays stay below
50 ns and the static VDDA current stays below 100 nA in both states.

Summary
-------

- Worst delay: 3.89 ns at ss_+85C_vddd1.08_vdda3.0.
- Worst static VDDA current: 159 pA at ff_+85C_vddd1.08_vdda3.6.
- Failing crossings: none.

Results
-------

=======  ========  ========  ========  =========  =========  =====  =============  ============  ======
Process  Temp (C)  VDDD (V)  VDDA (V)  Rise (ns)  Fall (ns)  Flips  IDD high (pA)  IDD low (pA)  Result
=======  ========  ========  ========  =========  =========  =====  =============  ============  ======
sf       -40       1.08      3.0       1.11       2.76       1      0.2            0.2           pass
sf       -40       1.08      3.6       1.15       2.60       1      0.9            0.9           pass
sf       -40       1.32      3.0       0.79       2.27       1      0.2            0.2           pass
sf       -40       1.32      3.6       0.81       2.07       1      0.9            0.9           pass
sf       85        1.08      3.0       1.20       3.44       1      23.1           23.1          pass
sf       85        1.08      3.6       1.25       3.17       1      33.6           33.6          pass
sf       85        1.32      3.0       0.87       2.94       1      23.1           23.1          pass
sf       85        1.32      3.6       0.90       2.60       1      33.6           33.6          pass
fs       -40       1.08      3.0       0.98       2.86       1      0.0            0.0           pass
fs       -40       1.08      3.6       1.01       2.67       1      0.0            0.0           pass
fs       -40       1.32      3.0       0.68       2.38       1      0.0            0.0           pass
fs       -40       1.32      3.6       0.70       2.15       1      0.0            0.0           pass
fs       85        1.08      3.0       1.07       3.47       1      41.9           41.9          pass
fs       85        1.08      3.6       1.10       3.15       1      55.1           55.1          pass
fs       85        1.32      3.0       0.77       3.02       1      41.9           41.9          pass
fs       85        1.32      3.6       0.80       2.67       1      55.1           55.1          pass
ss       -40       1.08      3.0       1.20       3.26       1      0.0            0.0           pass
ss       -40       1.08      3.6       1.24       3.09       1      0.0            0.0           pass
ss       -40       1.32      3.0       0.87       2.59       1      0.0            0.0           pass
ss       -40       1.32      3.6       0.89       2.35       1      0.0            0.0           pass
ss       85        1.08      3.0       1.30       3.89       1      6.3            6.3           pass
ss       85        1.08      3.6       1.35       3.61       1      7.8            7.8           pass
ss       85        1.32      3.0       0.96       3.29       1      6.3            6.3           pass
ss       85        1.32      3.6       0.98       2.92       1      7.8            7.8           pass
ff       -40       1.08      3.0       0.89       2.47       1      1.2            1.2           pass
ff       -40       1.08      3.6       0.93       2.29       1      4.4            4.4           pass
ff       -40       1.32      3.0       0.61       2.08       1      1.2            1.2           pass
ff       -40       1.32      3.6       0.63       1.88       1      4.4            4.4           pass
ff       85        1.08      3.0       0.98       3.08       1      114.1          114.1         pass
ff       85        1.08      3.6       1.01       2.79       1      158.6          158.6         pass
ff       85        1.32      3.0       0.70       2.68       1      114.1          114.1         pass
ff       85        1.32      3.6       0.72       2.36       1      158.6          158.6         pass
=======  ========  ========  ========  =========  =========  =====  =============  ============  ======
