* Counter stand-in: divides clk by 6 + n with fb high for about half the period

.subckt divcount_behavioural clk n0 n1 n2 rst_n fb vdd vss
+ params: clk_to_q=40p

Ainputs [clk n0 n1 n2 rst_n] [clk_d n0_d n1_d n2_d rst_n_d] input_bridge
.model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* Next-state tables
* Each table is indexed by count + 16*n. The count runs 0 to 5 + n and fb rises as it wraps to 0.
Anext0 [count0 count1 count2 count3 n0_d n1_d n2_d] next0 next0_table
Anext1 [count0 count1 count2 count3 n0_d n1_d n2_d] next1 next1_table
Anext2 [count0 count1 count2 count3 n0_d n1_d n2_d] next2 next2_table
Anext3 [count0 count1 count2 count3 n0_d n1_d n2_d] next3 next3_table
Afb_next [count0 count1 count2 count3 n0_d n1_d n2_d] fb_next fb_next_table
.model next0_table d_lut(table_values="10101000000000001010100000000000101010100000000010101010000000001010101010000000101010101000000010101010101000001010101010100000"
+ rise_delay=1p fall_delay=1p input_load=1f)
.model next1_table d_lut(table_values="01100000000000000110010000000000011001100000000001100110000000000110011000000000011001100100000001100110011000000110011001100000"
+ rise_delay=1p fall_delay=1p input_load=1f)
.model next2_table d_lut(table_values="00011000000000000001110000000000000111100000000000011110000000000001111000000000000111100000000000011110000000000001111000010000"
+ rise_delay=1p fall_delay=1p input_load=1f)
.model next3_table d_lut(table_values="00000000000000000000000000000000000000000000000000000001000000000000000110000000000000011100000000000001111000000000000111110000"
+ rise_delay=1p fall_delay=1p input_load=1f)
.model fb_next_table d_lut(table_values="11000111111111111110001111111111111000011111111111110000111111111111000001111111111110000011111111111000000111111111110000001111"
+ rise_delay=1p fall_delay=1p input_load=1f)

* Count and output registers
Acount0 next0 clk_d null ~rst_n_d count0 null count_flop
Acount1 next1 clk_d null ~rst_n_d count1 null count_flop
Acount2 next2 clk_d null ~rst_n_d count2 null count_flop
Acount3 next3 clk_d null ~rst_n_d count3 null count_flop
Afb fb_next clk_d null ~rst_n_d fb_d null count_flop
.model count_flop d_dff(clk_delay={clk_to_q - 2p} reset_delay={clk_to_q - 2p} rise_delay=1p fall_delay=1p)

Aoutput [fb_d] [fb] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

Cw_fb fb vss {0.15f*wire_scale}

.ends divcount_behavioural
