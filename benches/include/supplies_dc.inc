* SUPPLIES
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvdda_bench vdda_bench 0 {vdd}
Vref vref 0 1.0
