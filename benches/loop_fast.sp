Yerzo loop gain in unity feedback, phase B frozen, fast range
.param vddd=1.2 range_level=1 ph_level=0 phr_level=0
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/benches/include/frozen_core.inc
.include $ROOT/benches/include/nodeset_shifters.inc
.include $ROOT/benches/include/nodeset_phase_b.inc
.include $ROOT/benches/include/nodeset_analog.inc
.include $ROOT/benches/include/supplies_dc.inc

* SOLVER
* At ss_cold the operating point of this deck fails under Sparse 1.3, even through gmin and source
* stepping, and converges at once under KLU. The deck runs no .noise, which KLU would break.
.option klu

* REFERENCE CURRENT
Iref_master ref_gate 0 10u
XMref_diode ref_gate ref_gate vdda_bench vdda_bench sg13_hv_pmos w=20u l=2u
XMref_out iref ref_gate vdda_bench vdda_bench sg13_hv_pmos w=20u l=2u

Xcore inp inn out ph phr pd range vbp vbn vnr pd_h pd_hb range_h range_hb vdda vddd 0 yerzo_core

* UNITY FEEDBACK, INJECTION AT INN
* A series source between OUT and INN (Middlebrook's voltage injection). INN is a gate, so the
* impedance ratio makes the injected loop gain the true one.
Rsource vref inp 1k
Vinject inn out DC 0 AC 1
Rload out vref 10k
Cload out vref 10p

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
ac dec 40 10 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* A failed measure leaves f_unity at 0, and then no margin is printed
let f_unity = 0
meas ac f_unity when loop_db=0 fall=1
meas ac gain_low find loop_db at=10
echo "loop_gain_10hz_db = $&gain_low"
* A1 inverts from INN to OUT, so in negative feedback -v(out)/v(inn) is positive at 10 Hz
let re_lf = real(loop[0])
echo "loop_re_lf = $&re_lf"
if f_unity > 0
  meas ac phase_unity find loop_deg at=$&f_unity
  let gbw = f_unity / 1e6
  let pm = 180 + phase_unity
  echo "gbw_mhz = $&gbw"
  echo "pm_deg = $&pm"
  wrdata loop.txt loop_db loop_deg
else
  echo "error: the loop gain never falls through 0 dB"
end
.endc
.end
