Yerzo input noise, .noise estimate with phase B frozen, fast range
.param vin=0 vddd=1.2 range_level=1 ph_level=0 phr_level=0
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/benches/include/frozen_core.inc
.include $ROOT/benches/include/nodeset_shifters.inc
.include $ROOT/benches/include/nodeset_phase_b.inc
.include $ROOT/benches/include/nodeset_analog.inc
.include $ROOT/benches/include/supplies_dc.inc
.include $ROOT/benches/include/stage.inc

Xcore inp inn out ph phr pd range vbp vbn vnr pd_h pd_hb range_h range_hb vdda vddd 0 yerzo_core

* ngspice has no periodic noise analysis, so the clocked circuit is frozen in phase B. Sampled and
* folded noise of the switches and the null loop is left out.
* HELD NULL NODE
* N2 holds only the charge of the last phase A, so the bench gives it that level through 1 Mohm
* from VNR, outside the loop that the bench measures. The resistor reaches N2 inside the core by
* its expanded name, because N2 with nothing but off switches on it leaves the operating point
* singular, and a nodeset or an initial condition can't hold it.
Rhold_n2 xcore.n2 vnr 1meg

.control
op
let n2_op = v(xcore.n2)
let aout_op = v(xcore.aout)
echo "n2_op_v = $&n2_op"
echo "aout_op_v = $&aout_op"
alter @vin_signal[acmag] = 1
noise v(out,vref) vin_signal dec 10 10 1meg
setplot noise1
* ten points a decade from 10 Hz put 1 kHz at index 20
let f_point = frequency[20]
let en = inoise_spectrum[20] * 1e9
echo "note: noise_fast is a .noise estimate with phase B frozen; sampled and folded noise is not included"
echo "en_1khz_nv = $&en"
echo "noise_point_hz = $&f_point"
.endc
.end
