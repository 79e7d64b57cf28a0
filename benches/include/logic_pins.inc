* LOGIC PINS
* Needs .param clk_period, t_pd_fall, range_level, wake3..wake0 (0 or 1). CLK, PD and RANGE come
* through 1 kohm with 2 ns edges. PD is high from the start, so every bench begins in power-down.
* duty is CLK's high time over its period, at mid-swing. A corner's or a later .param overrides it.
.param duty=0.5
Vclk_src clk_src 0 PULSE(0 {vddd} 0 2n 2n {clk_period*duty-2n} {clk_period})
Rclk clk_src clk 1k
Vpd_src pd_src 0 PWL(0 {vddd} {t_pd_fall} {vddd} {t_pd_fall+2n} 0)
Rpd pd_src pd 1k
Vrange_src range_src 0 {range_level*vddd}
Rrange range_src range 1k
* Each of these pins carries 50 fF for its route from the chip's logic. Without it, function_tt,
* whose sequencer is the kit's transistors, stopped at a CLK edge with 'timestep too small' on some
* samples (doc/failures.rst).
Cclk_route clk 0 50f
Cpd_route pd 0 50f
Crange_route range 0 50f
Vwake3 wake3 0 {wake3*vddd}
Vwake2 wake2 0 {wake2*vddd}
Vwake1 wake1 0 {wake1*vddd}
Vwake0 wake0 0 {wake0*vddd}
