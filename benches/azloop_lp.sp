Yerzo nulling amplifier's own loop through N2 and CA, phase A frozen, low-power range
.param vin=0 vddd=1.2 range_level=0 ph_level=1
.include $ROOT/benches/include/frozen_leaves.inc
.include $ROOT/benches/include/nodeset_phase_a.inc
.include $ROOT/benches/include/nodeset_analog.inc
.include $ROOT/benches/include/supplies_dc.inc
.include $ROOT/benches/include/stage.inc

* INJECTION AT THE NULL AMPLIFIER'S NULL INPUT
* A series source between the switch side, held by CA, and the null pair's gate.
Vshort_n1 n1_sw n1_amp 0
Vinject n2_amp n2_sw DC 0 AC 1

* HELD NULL NODE
* N1 holds only the charge of the last phase B. The bench gives it that level through 1 Mohm from
* VNR. The held node is outside the loop that the bench measures.
Rhold_n1 n1_sw vnr 1meg

.control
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
