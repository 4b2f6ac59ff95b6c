* Divide-by-2 stand-in: toggle flop on the rising clock edge

.subckt div2_behavioural clk rst_n q qb vdd vss
+ params: clk_to_q=25p

Ainputs [clk rst_n] [clk_d rst_n_d] input_bridge
.model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

Atoggle qb_d clk_d null ~rst_n_d q_d qb_d toggle_flop
.model toggle_flop d_dff(clk_delay={clk_to_q - 1p} reset_delay={clk_to_q - 1p} rise_delay=1p fall_delay=1p)

Aoutputs [q_d qb_d] [q qb] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}

.ends div2_behavioural
