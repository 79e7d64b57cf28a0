Yerzo RANGE change on a settled loop, fast to low-power
.param vin=20m clk_period=2u t_pd_fall=2.01u range_level=1 wake3=0 wake2=1 wake1=1 wake0=1
.include $ROOT/benches/include/supplies_ramp.inc
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/sequencer_rtl.inc
.include $ROOT/benches/include/macro.inc

* LOGIC PINS
* As logic_pins.inc, but RANGE falls at 30 us, once the null has settled in the fast range. CLK
* stays at 500 kHz, so the excursion is seen at the same sampling rate.
Vclk_src clk_src 0 PULSE(0 {vddd} 0 2n 2n {clk_period/2-2n} {clk_period})
Rclk clk_src clk 1k
Vpd_src pd_src 0 PWL(0 {vddd} {t_pd_fall} {vddd} {t_pd_fall+2n} 0)
Rpd pd_src pd 1k
Vrange_src range_src 0 PWL(0 {vddd} 30.01u {vddd} 30.012u 0)
Rrange range_src range 1k
Vwake3 wake3 0 0
Vwake2 wake2 0 {vddd}
Vwake1 wake1 0 {vddd}
Vwake0 wake0 0 {vddd}

.control
save out vref ready xmacro.vnr
tran 10n 60u uic
meas tran vnr_before avg v(xmacro.vnr) from=26u to=30u
meas tran vnr_after avg v(xmacro.vnr) from=50u to=60u
meas tran out_before avg v(out) from=26u to=30u
meas tran out_final avg v(out) from=50u to=60u
meas tran out_max max v(out) from=30u to=60u
meas tran out_min min v(out) from=30u to=60u
meas tran out_32 avg v(out) from=32u to=34u
meas tran out_36 avg v(out) from=36u to=38u
meas tran out_40 avg v(out) from=40u to=42u
meas tran t_ready_first when v(ready)=0.6 rise=1
meas tran t_ready_fall when v(ready)=0.6 fall=1
meas tran t_ready_again when v(ready)=0.6 rise=2
let vnr_step_mv = (vnr_after - vnr_before) * 1e3
let out_up_mv = (out_max - out_before) * 1e3
let out_down_mv = (out_before - out_min) * 1e3
let error_before_mv = (out_before - out_final) * 1e3
let error_32_mv = (out_32 - out_final) * 1e3
let error_36_mv = (out_36 - out_final) * 1e3
let error_40_mv = (out_40 - out_final) * 1e3
let ready_first_us = t_ready_first * 1e6
let ready_fall_us = t_ready_fall * 1e6
let ready_again_us = t_ready_again * 1e6
let t_last = time[length(time) - 1]
if t_last < 60u * 0.999
  echo "error: the transient stopped at $&t_last s, before 60u"
else
  echo "vnr_step_mv = $&vnr_step_mv"
  echo "out_excursion_up_mv = $&out_up_mv"
  echo "out_excursion_down_mv = $&out_down_mv"
  echo "out_error_26_30us_mv = $&error_before_mv"
  echo "out_error_32_34us_mv = $&error_32_mv"
  echo "out_error_36_38us_mv = $&error_36_mv"
  echo "out_error_40_42us_mv = $&error_40_mv"
  echo "ready_first_us = $&ready_first_us"
  echo "ready_fall_us = $&ready_fall_us"
  echo "ready_again_us = $&ready_again_us"
end
.endc
.end
