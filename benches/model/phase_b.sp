Yerzo null loop through N1 and CB in the gain-of-10 stage, phase B held, fast range
* Run by benches/model.py, which cuts the gates on N1 and adds N1 N1_CUT to the ports of the core
* and of the macro.
.param vin=0 range_level=1
.include $ROOT/benches/include/supplies_dc.inc
.include $ROOT/benches/include/stage.inc

* SEQUENCER OUTPUTS, PHASE B
Vseq_ph seq_ph 0 0
Vseq_phr seq_phr 0 0
Vseq_pd seq_pd 0 0
Vseq_range seq_range 0 {range_level*vddd}
Vseq_ready seq_ready 0 0

* MACRO
* In the order of wake_fast, so that the core gets the same mismatch draws.
Xmacro inp inn out iref seq_ph seq_phr seq_pd seq_range seq_ready ready vdda vddd 0
+ n1_sw n1_amp yerzo_analog

* INJECTION AT THE MAIN NULL INPUT
* N2 is held at VNR through 1 Mohm, since in phase B only off switches reach it.
Vinject n1_amp n1_sw DC 0 AC 1
Rhold_n2 xmacro.xcore.n2 xmacro.vnr 1meg

.option klu
.nodeset v(out)=1.0 v(inn)=1.0 v(inp)=1.0 v(xmacro.xcore.ap)=1.0 v(n1_sw)=1.2 v(n1_amp)=1.2

.control
ac dec 20 1 100meg
* N1 raises OUT and A2 inverts INN, so in negative feedback -v(n1_sw)/v(n1_amp) is positive at 1 Hz.
let loop = -v(n1_sw) / v(n1_amp)
let loop_db = db(loop)
let loop_b = real(loop[0])
let f_unity_b = 0
meas ac f_unity_b when loop_db=0 fall=1
echo "loop_b = $&loop_b"
echo "f_unity_b_hz = $&f_unity_b"
.endc
.end
