* SUPPLIES
* The supplies ramp up in 0.5 us with PD already high, and transients start from zero (uic),
* because an operating point of the whole macro with its latches does not converge.
Vvdda vdda 0 PWL(0 0 0.5u {vdd})
Vvddd vddd 0 PWL(0 0 0.5u {vddd})
Vvdda_bench vdda_bench 0 PWL(0 0 0.5u {vdd})
Vref vref 0 PWL(0 0 0.5u 1.0)
