Yerzo null loop through N1 and CB in the gain-of-10 stage, phase B frozen, fast range
* Run by benches/core_netlist.py --cut N1, which adds N1 and N1_CUT (the null pair's gates) to
* the core's ports and supplies the models and the cells.
.param vin=0 range_level=1 ph_level=0 phr_level=0
.include $ROOT/benches/include/frozen_core.inc
.include $ROOT/benches/include/nodeset_shifters.inc
.include $ROOT/benches/include/nodeset_phase_b.inc
.include $ROOT/benches/include/nodeset_analog.inc
.include $ROOT/benches/include/supplies_dc.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/noise_gain.inc

* SOLVER
* At ff_hot the operating point under Sparse 1.3 lands on a second solution with N1 and AOUT at
* the rail; KLU finds the loop's own, as in the loop benches. The deck runs no .noise.
.option klu

Xcore inp inn out ph phr pd range vbp vbn vnr pd_h pd_hb range_h range_hb vdda vddd 0 n1_sw n1_amp yerzo_core

* INJECTION AT THE MAIN NULL INPUT
* A series source between the switch side, held by CB, and the null pair's gate. The gate's
* impedance is about a hundred times CB's, so the injected loop gain is the true one.
Vinject n1_amp n1_sw DC 0 AC 1
.nodeset v(n1_sw)=1.2 v(n1_amp)=1.2

* HELD NULL NODE
* N2 holds only the charge of the last phase A, so the bench gives it that level through 1 Mohm
* from VNR, outside the loop that the bench measures. The resistor reaches N2 inside the core by
* its expanded name, because N2 with nothing but off switches on it leaves the operating point
* singular, and a nodeset or an initial condition can't hold it.
Rhold_n2 xcore.n2 vnr 1meg

.control
op
let n1_op = v(n1_sw)
let n2_op = v(xcore.n2)
let aout_op = v(xcore.aout)
echo "n1_op_v = $&n1_op"
echo "n2_op_v = $&n2_op"
echo "aout_op_v = $&aout_op"
ac dec 40 1 1g
let gain_noise = real(v(out)[0] / v(inn)[0])
echo "noise_gain = $&gain_noise"
let loop = -v(n1_sw) / v(n1_amp)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* A failed measure leaves f_unity at 0, and then no margin is printed
let f_unity = 0
meas ac f_unity when loop_db=0 fall=1
meas ac gain_low find loop_db at=1
echo "loop_gain_1hz_db = $&gain_low"
* N1 raises OUT and A2 inverts INN, so in negative feedback -v(n1_sw)/v(n1_amp) is positive at 1 Hz
let re_lf = real(loop[0])
echo "loop_re_lf = $&re_lf"
if f_unity > 0
  meas ac phase_unity find loop_deg at=$&f_unity
  let funity_khz = f_unity / 1e3
  let pm = 180 + phase_unity
  echo "pm_deg = $&pm"
  echo "f_unity_khz = $&funity_khz"
else
  echo "error: the loop gain never falls through 0 dB"
end
.endc
.end
