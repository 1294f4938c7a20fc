* treeclock output buffer, digital
.subckt tc_outbuf vdd vss in oe out

* latch the enable while in is low, so the output never cuts a pulse
Ain [in oe] [in_d oe_d] outbuf_in
Ain_n in_d in_n outbuf_inv
Alatch oe_d in_n NULL NULL oe_q NULL outbuf_latch
Agate [in_d oe_q] out_d outbuf_gate
Aout [out_d] [out_src] outbuf_out
Rout out_src out 100
.model outbuf_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)
.model outbuf_inv d_inverter (rise_delay=10p fall_delay=10p input_load=0)
.model outbuf_latch d_dlatch (data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model outbuf_gate d_and (rise_delay=30p fall_delay=30p input_load=0)
.model outbuf_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends tc_outbuf
