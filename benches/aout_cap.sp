Yerzo capacitance at AOUT in reset, core with its wiring
* Run by benches/core_netlist.py --expose AOUT --wiring AOUT, which adds AOUT to the core's ports
* and supplies the models and the cells.
.param vin=0 range_level=1 ph_level=0 phr_level=1
.include $ROOT/benches/include/frozen_core.inc
.include $ROOT/benches/include/nodeset_shifters.inc
.include $ROOT/benches/include/nodeset_reset.inc
.include $ROOT/benches/include/supplies_dc.inc
.include $ROOT/benches/include/stage.inc

* SOLVER
* Under Sparse 1.3 the operating point in reset needs ngspice's transient fallback, and the AC
* analysis's own operating point then fails at the bias's start-up node; KLU converges at once,
* as it does for the loop benches. The deck runs no .noise, which KLU would break. With the
* input-side dummies of SA1 and SB1 the operating point at tt failed again, through every gmin and
* source step, until gmin was taken from 1e-12 down to 1e-14 S.
.option klu gmin=1e-14

.nodeset v(out)=1.0 v(inn)=1.0 v(inp)=1.0 v(aout)=1.2

Xcore inp inn out ph phr pd range vbp vbn vnr pd_h pd_hb range_h range_hb vdda vddd 0 aout yerzo_core

* AOUT HELD, CURRENT INJECTED
* In reset SA2 and SB2 are both open and A2 has no feedback, so AOUT is held at VNR's level through
* 10 kohm. The resistor adds only a real part to the admittance that the bench reads.
Vaout_hold aout_hold 0 1.2
Raout_hold aout_hold aout 10k
Iaout 0 aout DC 0 AC 1

* HELD INPUT NODE
* AP, A2's positive input, is left on its own gates and open switches in reset, so the bench holds
* it at INN through 1 Mohm, by its expanded name in the core.
Rhold_ap xcore.ap inn 1meg

.control
op
let aout_op = v(aout)
let ap_op = v(xcore.ap)
echo "aout_op_v = $&aout_op"
echo "ap_op_v = $&ap_op"
ac lin 1 1meg 1meg
let c_aout = real(1e15 * imag(1 / v(aout)) / (2 * pi * 1e6))
echo "c_aout_ff = $&c_aout"
.endc
.end
