* PFD stand-in: tri-state detector with a latched early flag

.subckt pfd_behavioural ref fb en up dn early vdd vss
+ params: and_delay=24p flop_delay=10p

* Input sampling
Ainputs [ref fb en] [ref_d fb_d en_d] input_bridge
.model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)

* Detector flops
Ahigh high logic_one
.model logic_one d_pullup(load=1f)
Aup high ref_d null clear up_d null detector_flop
Adn high fb_d null clear dn_d null detector_flop
.model detector_flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay=1p fall_delay=1p)

* Reset path
* The AND delay and the flop reset delay together give the 35 ps reset pulse.
Aboth [up_d dn_d] both reset_and
.model reset_and d_and(rise_delay={and_delay} fall_delay={and_delay})
Aclear [both ~en_d] clear reset_or
.model reset_or d_or(rise_delay=1p fall_delay=1p)

* Early flag
* DN sampled on the rising UP edge is 1 when fb rose first, and it holds until the next reference
* edge.
Aearly dn_d up_d null null early_d null early_flop
.model early_flop d_dff(clk_delay={flop_delay} rise_delay=1p fall_delay=1p)

* Outputs
Aoutputs [up_d dn_d early_d] [up dn early] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

Cw_up up vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_early early vss {0.15f*wire_scale}

.ends pfd_behavioural
