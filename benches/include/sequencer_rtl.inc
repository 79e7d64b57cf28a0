* SEQUENCER FROM ITS RTL
* Icarus runs rtl/yerzo_sequencer.sv (built by make into build/seq). The bridges stand for the
* logic's own input and output stages; the kit's buffers inside yerzo_analog follow them.
aseq_in [clk pd range wake3 wake2 wake1 wake0] [dclk dpd drange dwake3 dwake2 dwake1 dwake0] seq_in
.model seq_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
aseq [dclk dpd drange dwake3 dwake2 dwake1 dwake0] [dph dphr dpdq drangeq dready] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/yerzo_sequencer"]
aseq_out [dph dphr dpdq drangeq dready] [seq_ph seq_phr seq_pd seq_range seq_ready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p input_load=1e-15)
