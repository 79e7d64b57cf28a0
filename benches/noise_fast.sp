Yerzo input noise, .noise estimate with phase B frozen, fast range
.param vin=0 vddd=1.2 range_level=1 ph_level=0
.include $ROOT/benches/include/frozen_leaves.inc
.include $ROOT/benches/include/nodeset_phase_b.inc
.include $ROOT/benches/include/nodeset_analog.inc
.include $ROOT/benches/include/supplies_dc.inc
.include $ROOT/benches/include/stage.inc
Vshort_n1 n1_sw n1_amp 0
Vshort_n2 n2_sw n2_amp 0

* ngspice has no periodic noise analysis, so the clocked circuit is frozen in phase B. Sampled and
* folded noise of the switches and the null loop is left out.
* HELD NULL NODE
* N2 holds only the charge of the last phase A. The bench gives it that level through 1 Mohm from
* VNR. The held node is outside the loop that the bench measures.
Rhold_n2 n2_sw vnr 1meg

.control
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
