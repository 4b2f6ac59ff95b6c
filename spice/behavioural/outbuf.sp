* Output buffer stand-in: inverting path to the load, in-phase tap to the divider

.subckt outbuf_behavioural in out tap vdd vss
+ params: out_delay=30p tap_delay=20p

Ainput [in] [in_d] input_bridge
.model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* Three stages to out, two to tap
Aout in_d out_d out_inverter
.model out_inverter d_inverter(rise_delay={out_delay - 1p} fall_delay={out_delay - 1p})
Atap in_d tap_d tap_buffer
.model tap_buffer d_buffer(rise_delay={tap_delay - 1p} fall_delay={tap_delay - 1p})

Aoutputs [out_d tap_d] [out tap] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

Cw_out out vss {0.15f*wire_scale}
Cw_tap tap vss {0.15f*wire_scale}

.ends outbuf_behavioural
