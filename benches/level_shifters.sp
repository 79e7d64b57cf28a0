Yerzo level shifters through every edge, in the macro with their real loads
.param vin=0
.include $ROOT/cells/yerzo_core.spice
.include $ROOT/cells/yerzo_analog.spice

* SUPPLIES
* They ramp up in 0.2 us with PD high, and the transient starts from zero (uic), because an
* operating point of the macro with its latches does not converge.
Vvdda vdda 0 PWL(0 0 0.2u {vdd})
Vvddd vddd 0 PWL(0 0 0.2u {vddd})
Vvdda_bench vdda_bench 0 PWL(0 0 0.2u {vdd})
Vref vref 0 PWL(0 0 0.2u 1.0)
.include $ROOT/benches/include/stage.inc
.include $ROOT/benches/include/macro.inc

* SEQUENCER PINS
* The macro's own buffers drive the shifters, as from the sequencer. PD is high from the start,
* PH low, PHR and RANGE high. After the margin window each input flips once each way, 20 ns apart,
* from 0.4 us on; measure/stress.py judges the record from 0.38 us.
Vseq_pd seq_pd 0 PWL(0 {vddd} 0.40u {vddd} 0.4001u 0 0.54u 0 0.5401u {vddd})
Vseq_ph seq_ph 0 PWL(0 0 0.42u 0 0.4201u {vddd} 0.48u {vddd} 0.4801u 0)
Vseq_phr seq_phr 0 PWL(0 {vddd} 0.44u {vddd} 0.4401u 0 0.50u 0 0.5001u {vddd})
Vseq_range seq_range 0 PWL(0 {vddd} 0.46u {vddd} 0.4601u 0 0.52u 0 0.5201u {vddd})
Vseq_ready seq_ready 0 0

* MARGIN WINDOW
* From 0.25 to 0.35 us a conductance of 1 S holds NODE_SET at VDDA/2 and NODE_RESET at VSS in the PD
* shifter (IN high) and the PH shifter (IN low). The set pull-up is then fully on in both, the set
* pull-down on only in the first, so the first's current less the second's is the pull-down's.
Vforce force 0 PWL(0 0 0.25u 0 0.26u 1 0.35u 1 0.36u 0)
Bhold_pd_set xmacro.xcore.xshift_pd_node_set sense_on I = v(force) * (v(xmacro.xcore.xshift_pd_node_set) - v(vdda) / 2)
Vsense_on sense_on 0 0
Bhold_pd_reset xmacro.xcore.xshift_pd_node_reset 0 I = v(force) * v(xmacro.xcore.xshift_pd_node_reset)
Bhold_ph_set xmacro.xcore.xshift_ph_node_set sense_off I = v(force) * (v(xmacro.xcore.xshift_ph_node_set) - v(vdda) / 2)
Vsense_off sense_off 0 0
Bhold_ph_reset xmacro.xcore.xshift_ph_node_reset 0 I = v(force) * v(xmacro.xcore.xshift_ph_node_reset)

* SAVED NETS
* Every net of a level-shifter device, named as in the extracted core, from
* measure/stress.py nets --cell yerzo_level_shifter --flat xmacro.xcore.
.include $ROOT/benches/include/save_shifters.inc
.save v(force) i(vsense_on) i(vsense_off)

* Steps of 20 ps at most resolve the kicks at the edges, which last a few hundred picoseconds.
.control
tran 20p 0.57u 0 20p uic
write stress.raw
let t_last = time[length(time) - 1]
if t_last < 0.57u * 0.999
  echo "error: the transient stopped at $&t_last s, before 0.57u"
end

* MARGIN
meas tran i_on avg i(vsense_on) from=0.3u to=0.35u
meas tran i_off avg i(vsense_off) from=0.3u to=0.35u
let i_pull_up = i_off
let i_pull_down = i_off - i_on
let pull_up_ua = 1e6 * i_pull_up
let margin = i_pull_down / i_pull_up
echo "pull_up_ua = $&pull_up_ua"
if i_pull_up <= 0
  echo "error: no pull-up current in the margin window"
else
  echo "margin = $&margin"
end
.endc
.end
