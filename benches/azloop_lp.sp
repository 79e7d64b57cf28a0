Yerzo nulling amplifier's own loop through N2 and CA, phase A frozen, low-power range
* Run by benches/core_netlist.py --cut N2, which adds N2 and N2_CUT (the null pair's gates) to
* the core's ports and supplies the models and the cells.
.param vin=0 range_level=0 ph_level=1 phr_level=0
.include $ROOT/benches/include/frozen_core.inc
.include $ROOT/benches/include/nodeset_shifters.inc
.include $ROOT/benches/include/nodeset_phase_a.inc
.include $ROOT/benches/include/nodeset_analog.inc
.include $ROOT/benches/include/supplies_dc.inc
.include $ROOT/benches/include/stage.inc

Xcore inp inn out ph phr pd range vbp vbn vnr pd_h pd_hb range_h range_hb vdda vddd 0 n2_sw n2_amp yerzo_core

* INJECTION AT THE NULL AMPLIFIER'S NULL INPUT
* A series source between the switch side, held by CA, and the null pair's gate.
Vinject n2_amp n2_sw DC 0 AC 1
.nodeset v(n2_sw)=1.2 v(n2_amp)=1.2

* HELD NULL NODE
* N1 holds only the charge of the last phase B, so the bench gives it that level through 1 Mohm
* from VNR, outside the loop that the bench measures. The resistor reaches N1 inside the core by
* its expanded name, because N1 with nothing but off switches on it leaves the operating point
* singular, and a nodeset or an initial condition can't hold it.
Rhold_n1 xcore.n1 vnr 1meg

* SOLVER
* A 1 Tohm shunt on every node, as in the swing bench: without it the operating point at tt on the
* extracted core with the class-AB stage failed every stepping method, and ngspice's transient
* fallback left N1 0.43 V below VNR (doc/failures.rst). It moves no held node by a microvolt.
.option rshunt=1e12

.control
op
let n1_op = v(xcore.n1)
let n2_op = v(n2_sw)
let aout_op = v(xcore.aout)
echo "n1_op_v = $&n1_op"
echo "n2_op_v = $&n2_op"
echo "aout_op_v = $&aout_op"
ac dec 40 1 1g
let loop = -v(n2_sw) / v(n2_amp)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* A failed measure leaves f_unity at 0, and then no margin is printed
let f_unity = 0
meas ac f_unity when loop_db=0 fall=1
meas ac gain_low find loop_db at=1
echo "loop_gain_1hz_db = $&gain_low"
* A2 inverts from N2 to AOUT, so in negative feedback -v(n2_sw)/v(n2_amp) is positive at 1 Hz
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
