Yerzo whole circuit with the sequencer as transistors, fast range
.param vin=0 clk_period=2u t_pd_fall=2.01u range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice
.include $ROOT/build/seq/yerzo_sequencer.spice
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/logic_pins.inc
.include $ROOT/benches/include/macro.inc

* A shunt of 1 Tohm on every node, with the pin loads of logic_pins.inc, carries the kit's logic
* transistors through the CLK edges, where runs on some samples stopped with 'timestep too small'
* (doc/failures.rst). It leaks 1.2 pA from N1 onto CB over a 1 us hold, about 0.01 uV at the input.
.option rshunt=1e12

* CLK carries 100 fF here, twice logic_pins.inc's route load. On the core with the redrawn switch
* block and the cascoded level shifters, mismatch sample 2 stopped at the CLK edge at 17 us under
* trapezoidal steps, and sample 1 at the same edge under gear, each with 'timestep too small' at
* CLK; with the longer route both samples and the nominal run go through (doc/failures.rst).
Cclk_long_route clk 0 50f

* The main amplifier's offset before PHR releases the null (vos_raw_uv) shows how much the run
* had to null. On the nominal models it is only the systematic part, so a row of the project's
* own repeats this run on two fixed-seed mismatch samples and asks for at least 1 mV there.

* SEQUENCER AS THE KIT'S TRANSISTORS
* The Yosys netlist of rtl/yerzo_sequencer.sv on sg13g2_stdcell, made by make.
Xsequencer clk pd range wake3 wake2 wake1 wake0 seq_ph seq_phr seq_pd seq_range seq_ready vddd 0 yerzo_sequencer

* SOLVER
* Gear steps at reltol=1e-4, as configured; the pair of CLK route and gear is the one that was run
* through on all three runs. KLU stays out, since it stopped the nominal run at 10 us.

.control
save out vref seq_phr ready
tran 10n 62u uic
meas tran t_release when v(seq_phr)=0.6 fall=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran out_raw avg v(out) from=5.0u to=5.9u
meas tran out_mean avg v(out) from=22u to=62u
meas tran ref_mean avg v(vref) from=22u to=62u
let vos = (out_mean - ref_mean) / 10 * 1e6
let vos_raw = (out_raw - ref_mean) / 10 * 1e6
let vos_raw_abs = abs(vos_raw)
let release_us = (t_release - 2.01u) * 1e6
let ready_us = (t_ready - 2.01u) * 1e6
let t_last = time[length(time) - 1]
if t_last < 62u * 0.999
  echo "error: the transient stopped at $&t_last s, before 62u"
else
  echo "vos_uv = $&vos"
  echo "vos_raw_uv = $&vos_raw"
  echo "vos_raw_abs_uv = $&vos_raw_abs"
  echo "t_release_us = $&release_us"
  echo "t_ready_us = $&ready_us"
end
.endc
.end
