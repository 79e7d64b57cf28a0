Level shifter at every crossing
===============================

The level-shifter testbench (benches/blocks/level_shifter_tb.sp) was run on the schematic
at 32 crossings of process, temperature, VDDD and VDDA by
design/crossings/level_shifter.py, with resistor and capacitor corners typical.
A crossing passes when OUT reaches both rails, both delays stay below
50 ns, the static VDDA current stays below 100 nA in both states,
the margin is at least 2 and no device sees more than VDDA + 0.1 V.

The margin is the set pull-down's current at VDDD gate drive over the current of the fully
on pull-up that it must overcome, both with NODE_SET held at VDDA/2, from two more shifters
in the bench. Over VDDA is the largest voltage between any two terminals of any shifter
device less VDDA at the same time point, over both edges (measure/stress.py headroom).

Summary
-------

- Worst delay: 7.51 ns at ss_+85C_vddd1.08_vdda3.0.
- Worst static VDDA current: 670 pA at ff_+85C_vddd1.08_vdda3.6.
- Least margin: 2.37 at ss_-40C_vddd1.08_vdda3.6.
- Largest voltage over VDDA: 0.055 V at ff_+85C_vddd1.32_vdda3.0.
- Failing crossings: none.

Results
-------

=======  ========  ========  ========  =========  =========  =====  =============  ============  ======  =============  ======
Process  Temp (C)  VDDD (V)  VDDA (V)  Rise (ns)  Fall (ns)  Flips  IDD high (pA)  IDD low (pA)  Margin  Over VDDA (V)  Result
=======  ========  ========  ========  =========  =========  =====  =============  ============  ======  =============  ======
sf       -40       1.08      3.0       1.72       4.81       1      373.7          374.2         3.48    0.022          pass
sf       -40       1.08      3.6       1.99       4.84       1      378.9          379.3         2.42    0.020          pass
sf       -40       1.32      3.0       1.01       3.94       1      365.0          365.3         8.50    0.040          pass
sf       -40       1.32      3.6       1.08       3.48       1      367.8          368.1         5.88    0.033          pass
sf       85        1.08      3.0       1.98       6.75       1      602.8          603.4         3.81    0.027          pass
sf       85        1.08      3.6       2.31       6.59       1      621.0          621.5         2.63    0.023          pass
sf       85        1.32      3.0       1.18       5.82       1      589.8          590.1         8.46    0.046          pass
sf       85        1.32      3.6       1.27       5.03       1      604.8          605.1         5.83    0.038          pass
fs       -40       1.08      3.0       1.38       4.71       1      365.3          366.2         5.25    0.024          pass
fs       -40       1.08      3.6       1.53       4.43       1      368.3          369.1         3.63    0.021          pass
fs       -40       1.32      3.0       0.87       4.15       1      357.7          358.2         11.63   0.054          pass
fs       -40       1.32      3.6       0.93       3.59       1      358.9          359.4         8.02    0.037          pass
fs       85        1.08      3.0       1.62       6.60       1      578.3          579.4         5.48    0.029          pass
fs       85        1.08      3.6       1.82       6.06       1      584.0          585.0         3.77    0.025          pass
fs       85        1.32      3.0       1.03       6.08       1      567.5          568.2         11.34   0.055          pass
fs       85        1.32      3.6       1.11       5.14       1      570.9          571.5         7.78    0.040          pass
ss       -40       1.08      3.0       1.94       5.51       1      378.4          379.4         3.41    0.021          pass
ss       -40       1.08      3.6       2.27       5.59       1      382.8          383.7         2.37    0.019          pass
ss       -40       1.32      3.0       1.10       4.42       1      369.3          369.8         8.83    0.042          pass
ss       -40       1.32      3.6       1.17       3.89       1      371.1          371.5         6.10    0.031          pass
ss       85        1.08      3.0       2.21       7.51       1      585.7          586.9         3.78    0.026          pass
ss       85        1.08      3.6       2.59       7.35       1      590.9          592.0         2.61    0.023          pass
ss       85        1.32      3.0       1.27       6.41       1      572.0          572.5         8.78    0.048          pass
ss       85        1.32      3.6       1.37       5.53       1      573.6          574.2         6.03    0.037          pass
ff       -40       1.08      3.0       1.25       4.17       1      362.9          363.5         5.26    0.024          pass
ff       -40       1.08      3.6       1.38       3.92       1      371.2          371.7         3.67    0.021          pass
ff       -40       1.32      3.0       0.79       3.73       1      355.6          355.9         11.17   0.055          pass
ff       -40       1.32      3.6       0.85       3.23       1      362.2          362.5         7.75    0.039          pass
ff       85        1.08      3.0       1.47       5.99       1      634.0          634.7         5.46    0.030          pass
ff       85        1.08      3.6       1.65       5.50       1      669.1          669.8         3.78    0.025          pass
ff       85        1.32      3.0       0.94       5.55       1      624.5          624.9         10.92   0.055          pass
ff       85        1.32      3.6       1.02       4.71       1      657.4          657.8         7.55    0.043          pass
=======  ========  ========  ========  =========  =========  =====  =============  ============  ======  =============  ======
