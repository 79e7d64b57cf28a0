* GAIN-OF-10 STAGE AROUND THE MACRO
* Needs .param vin (input above VREF) and the supplies of supplies_dc.inc or supplies_ramp.inc.
* Rg and Rf are the same rppd unit, Rf nine of them in series, so the gain is 10 whatever the
* sheet resistance.

* REFERENCE CURRENT
* A PMOS mirror on its own copy of VDDA feeds the IREF pin, so the pin sees real compliance and its
* current is read apart from the macro's VDDA current. The gate capacitor stands for the
* mirror's wiring and keeps its gate from jumping when the IREF switch closes at wake-up.
Iref_master ref_gate 0 10u
XMref_diode ref_gate ref_gate vdda_bench vdda_bench sg13_hv_pmos w=20u l=2u
XMref_out iref_src ref_gate vdda_bench vdda_bench sg13_hv_pmos w=20u l=2u
Cref_gate ref_gate vdda_bench 1p
Viref_pin iref_src iref 0

* SOURCE AND FEEDBACK
* vref_level is the stage's reference and the input's common mode. The supplies of
* supplies_dc.inc and supplies_ramp.inc hold VREF at 1.0 V, so only a deck that drives VREF from
* {vref_level} moves it. INP is driven through 10 kohm, a power-control loop's sense network;
* rows of the project's own set rsource to 1 kohm.
.param vref_level=1.0 rsource=10k
Vin_signal inp_src vref {vin}
Rsource inp_src inp {rsource}
* Each input pin carries 1 pF, for the routing to the sense network and the next pins on the
* chip. With 30 fF of wiring alone, function_tt on mismatch sample 2 stopped at a clock edge with
* 'timestep too small' at INP (doc/failures.rst).
Cpin_p inp 0 1p
Cpin_n inn 0 1p
XRg inn vref 0 rppd w=1u l=38.3u
XRf1 out f1 0 rppd w=1u l=38.3u
XRf2 f1 f2 0 rppd w=1u l=38.3u
XRf3 f2 f3 0 rppd w=1u l=38.3u
XRf4 f3 f4 0 rppd w=1u l=38.3u
XRf5 f4 f5 0 rppd w=1u l=38.3u
XRf6 f5 f6 0 rppd w=1u l=38.3u
XRf7 f6 f7 0 rppd w=1u l=38.3u
XRf8 f7 f8 0 rppd w=1u l=38.3u
XRf9 f8 inn 0 rppd w=1u l=38.3u

* RATED LOAD
Rload out vref 10k
Cload out vref 10p
