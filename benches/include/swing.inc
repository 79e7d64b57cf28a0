* OUTPUT SWING AND LOOP MARGIN AT THE ENDS OF THE SWING
* Needs .param range_level. The gain-of-10 network closes the loop at DC only and OUT drives INN
* directly at every test frequency, so the operating point is the gain-of-10 stage's and the loop
* gain is the unity-feedback loop's, measured by voltage injection at INN as in loop_fast.
.param ph_level=0 phr_level=0 vin=0 n2_level=1.2 r_n1=1e6 r_n2=1e9
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/benches/include/frozen_core.inc
.include $ROOT/benches/include/nodeset_shifters.inc
.include $ROOT/benches/include/nodeset_analog.inc
.include $ROOT/benches/include/supplies_dc.inc
* SOLVER
* In phase A the operating point fails at once without a shunt on every node (1 Tohm, which moves
* no held node by more than a microvolt). The default sparse solver, not KLU: with KLU every
* operating point on the extracted core at tt and ff_hot failed Newton, gmin and source stepping
* alike, and ngspice's transient fallback left OUT 0.16 V above VREF (doc/failures.rst).
.option rshunt=1e12

* SWITCH LOGIC LEVELS IN THE HELD PHASE
.nodeset v(xcore.xswitches.ph_b)={(1-ph_level)*vdd} v(xcore.xswitches.phr_b)={vdd} v(xcore.xswitches.hold_b)={vdd}
.nodeset v(xcore.xswitches.hold)=0 v(xcore.xswitches.phase_a)={ph_level*vdd} v(xcore.xswitches.a_b)={(1-ph_level)*vdd}
.nodeset v(xcore.xswitches.a_t)={ph_level*vdd} v(xcore.xswitches.phase_b)={(1-ph_level)*vdd} v(xcore.xswitches.b_b)={ph_level*vdd}
.nodeset v(xcore.xswitches.b_t)={(1-ph_level)*vdd} v(xcore.xswitches.reset_on)=0 v(xcore.xswitches.r_b)={vdd}
.nodeset v(xcore.xswitches.r_t)=0

* REFERENCE CURRENT
Iref_master ref_gate 0 10u
XMref_diode ref_gate ref_gate vdda_bench vdda_bench sg13_hv_pmos w=20u l=2u
XMref_out iref ref_gate vdda_bench vdda_bench sg13_hv_pmos w=20u l=2u

Xcore inp inn out ph phr pd range vbp vbn vnr pd_h pd_hb range_h range_hb vdda vddd 0 yerzo_core

* GAIN OF 10 AT DC, UNITY AT AC
Vin_signal inp_src vref {vin}
Rsource inp_src inp 10k
Cpin_p inp 0 1p
Cpin_n inn 0 1p
XRg tap vref 0 rppd w=1u l=38.3u
XRf1 out f1 0 rppd w=1u l=38.3u
XRf2 f1 f2 0 rppd w=1u l=38.3u
XRf3 f2 f3 0 rppd w=1u l=38.3u
XRf4 f3 f4 0 rppd w=1u l=38.3u
XRf5 f4 f5 0 rppd w=1u l=38.3u
XRf6 f5 f6 0 rppd w=1u l=38.3u
XRf7 f6 f7 0 rppd w=1u l=38.3u
XRf8 f7 f8 0 rppd w=1u l=38.3u
XRf9 f8 tap 0 rppd w=1u l=38.3u
Lbreak tap fb 1e9
Cbreak out fb 1
Vinject inn fb DC 0 AC 1

* RATED LOAD
Rload out vref 10k
Cload out vref 10p

* HELD NULL NODES
* Phase A is solved first, and the N2 that nulls A2 there is then held in phase B, as CA holds
* it. A hold is 1 Mohm while its node floats and 1 Gohm while A2 drives it, so it never loads
* A2's output. With 1 Tohm the operating point fails.
Rhold_n1 xcore.n1 vnr {r_n1}
Rhold_n2 xcore.n2 n2_hold {r_n2}
Vn2_hold n2_hold 0 {n2_level}

.control
* Both phase A points first: a phase A operating point that starts from a phase B one failed at
* ss_cold in the low-power range.
foreach vin_end 0.15 -0.05
  alterparam vin=$vin_end
  alterparam ph_level=1
  alterparam r_n1=1e6
  alterparam r_n2=1e9
  reset
  op
  let n2_null = v(xcore.n2)
  if $vin_end > 0
    set n2_high = "$&n2_null"
  else
    set n2_low = "$&n2_null"
  end
end

foreach vin_end 0.15 -0.05
  if $vin_end > 0
    set side = high
    set n2_null = $n2_high
  else
    set side = low
    set n2_null = $n2_low
  end
  alterparam vin=$vin_end
  alterparam ph_level=0
  alterparam r_n1=1e9
  alterparam r_n2=1e6
  alterparam n2_level=$n2_null
  reset
  op
  let vin_dc = v(inp) - v(vref)
  let out_dc = v(out) - v(vref)
  let err = (out_dc - 10 * vin_dc) / (10 * vin_dc) * 100
  echo "out_{$side}_v = $&out_dc"
  echo "gain_error_{$side}_pct = $&err"
  ac dec 40 10 1g
  let loop = -v(out) / v(inn)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let f_unity = 0
  meas ac f_unity when loop_db=0 fall=1
  if f_unity > 0
    meas ac phase_unity find loop_deg at=$&f_unity
    let pm = 180 + phase_unity
    echo "pm_{$side}_deg = $&pm"
  else
    echo "error: the loop gain never falls through 0 dB"
  end
end
.endc
