* treeclock PFD, digital
.subckt tc_pfd vdd vss ref fb sel en up upb dn dnb slip

* bridge the inputs
Ain [ref fb sel en] [ref_d fb_d sel_d en_d] pfd_in
Aone one pfd_one

* gate fb with sel and ref with a gate tied on, so both inputs see the same delay
Aref_gate [ref_d one] ref_g pfd_gate
Afb_gate [fb_d sel_d] fb_g pfd_gate

* clear both flops once UP and DN overlap, or while en is low
Aup one ref_g NULL clear up_d NULL pfd_flop
Adn one fb_g NULL clear dn_d NULL pfd_flop
Aboth [up_d dn_d] both pfd_gate
Adelay both both_late pfd_reset_delay
Aen_n en_d en_n pfd_inv
Aclear [both_late en_n] clear pfd_or

* sample UP xor DN t_ld after the first edge for slip
Aany [up_d dn_d] any pfd_or
Aany_late any any_late pfd_lock_window
Adiff [up_d dn_d] diff pfd_xor
Aslip diff any_late NULL en_n slip_d NULL pfd_flop

* bridge the outputs
Aup_n up_d upb_d pfd_inv
Adn_n dn_d dnb_d pfd_inv
Aout [up_d upb_d dn_d dnb_d slip_d] [up upb dn dnb slip] pfd_out

.model pfd_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)
.model pfd_one d_pullup (load=0)
.model pfd_gate d_and (rise_delay=30p fall_delay=30p input_load=0)
.model pfd_or d_or (rise_delay=30p fall_delay=30p input_load=0)
.model pfd_xor d_xor (rise_delay=30p fall_delay=30p input_load=0)
.model pfd_inv d_inverter (rise_delay=10p fall_delay=10p input_load=0)
.model pfd_reset_delay d_buffer (rise_delay=100p fall_delay=100p input_load=0)
.model pfd_lock_window d_buffer (rise_delay=150p fall_delay=150p input_load=0)
.model pfd_flop d_dff (clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0)
.model pfd_out dac_bridge (out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends tc_pfd
