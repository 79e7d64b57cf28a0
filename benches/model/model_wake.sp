Yerzo real-number model in d_cosim, wake-up from power-down, fast range
* Run by benches/model.py, which builds yerzo_cosim.so with Verilator in the run folder and sets
* step_period to the model's step.
.param clk_period=2u t_pd_fall=2.01u range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/benches/include/logic_pins.inc
Vref vref 0 1.0

* STEP CLOCK
Vstep step 0 PULSE(0 {vddd} 0 100p 100p {step_period/2-100p} {step_period})

* SEQUENCER AND MODEL
amodel_in [step wake3 wake2 wake1 wake0 range pd clk] [dstep dwake3 dwake2 dwake1 dwake0 drange dpd dclk] model_in
.model model_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
amodel [dstep dwake3 dwake2 dwake1 dwake0 drange dpd dclk] [dready dcode23 dcode22 dcode21 dcode20
+ dcode19 dcode18 dcode17 dcode16 dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ cosim
.model cosim d_cosim simulation="./yerzo_cosim.so"

* READY AND OUT
aready_out [dready] [ready] ready_out
.model ready_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
acode_out [dcode23 dcode22 dcode21 dcode20 dcode19 dcode18 dcode17 dcode16 dcode15 dcode14
+ dcode13 dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1
+ dcode0]
+ [code23 code22 code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] code_out
.model code_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
* OUT is the code in microvolts.
Bout out 0 V = 1e-6 * (8388608*v(code23) + 4194304*v(code22) + 2097152*v(code21) +
+ 1048576*v(code20) + 524288*v(code19) + 262144*v(code18) + 131072*v(code17) + 65536*v(code16) +
+ 32768*v(code15) + 16384*v(code14) + 8192*v(code13) + 4096*v(code12) + 2048*v(code11) +
+ 1024*v(code10) + 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5) +
+ 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + 1*v(code0))

* The record has the columns that measure/wake.py reads.
.control
save out vref ready pd clk
tran 5n 34u
let t_last = time[length(time) - 1]
if t_last < 34u * 0.999
  echo "error: the transient stopped at $&t_last s, before 34u"
else
  * wrdata prints eleven digits by default, which at 24 us merged steps of under a femtosecond
  * into one time (wake_fast, ff_hot, sample 1), so the record takes sixteen.
  set numdgt=15
  wrdata wake.txt out vref ready pd clk
end
.endc
.end
