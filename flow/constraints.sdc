# moltick_logic on ASAP7: times in ps, loads in fF

current_design moltick_logic

# clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
create_clock -name clk_fb -period 1000 [get_ports clk_fb]

# UP pulses raise fout by up to 25%, so clk_sd is timed at 0.6 ns against its nominal 1 ns
create_clock -name clk_sd -period 600 [get_ports clk_sd]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_clock_transition 20 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {psel penable pwrite paddr* pwdata* early}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_driving_cell -lib_cell BUFx4f_ASAP7_75t_R -pin Y [get_ports {clk_ref clk_fb clk_sd rst_n}]
set_load 2 [all_outputs]

# APB from the SoC on clk_ref
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set apb_outputs [get_ports {prdata* pready pslverr}]
set_input_delay -clock clk_ref -max 1600 $apb_inputs
set_input_delay -clock clk_ref -min 100 $apb_inputs
set_output_delay -clock clk_ref -max 1600 $apb_outputs
set_output_delay -clock clk_ref -min 0 $apb_outputs

# The PFD's latched decision follows the clk_fb edge that it judged by the arbiter's resolution
# time, and integral.early_fb samples it on the falling edge.
set_input_delay -clock clk_fb -max 150 [get_ports early]
set_input_delay -clock clk_fb -min 30 [get_ports early]

# The bank has no capture of the thermometer code, so the code is held to reach its switches
# within half a clk_sd period of its own register's clock edge rather than to a port budget.
set_output_delay -clock clk_sd 0 [get_ports fine*]
set_max_delay -ignore_clock_latency 300 -from [get_cells {integral.fine*}] -to [get_ports fine*]

# to the analog switches and the SoC
set ref_outputs [get_ports {band* weight* div_n* pfd_en iref_en hdr_off hdr_hold div_rst_n cnt_rst_n locked fail}]
set_output_delay -clock clk_ref -max 1000 $ref_outputs
set_output_delay -clock clk_ref -min 0 $ref_outputs

# rst_n is asserted asynchronously and released through a two-flop synchroniser in every domain
set_input_delay -clock clk_ref 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The sequencer's integral reset clears the integral path's own reset synchronisers at once and
# is released through them.
set_false_path -from [get_cells {sequencer.integral_rst_n*}] -to [get_cells {integral.fb_reset_sync* integral.sd_reset_sync*}]

# freeze, relock and the update toggle enter their domain through two-flop synchronisers, whose
# first stages are the only registers of these groups that the other clock reaches
set_false_path -from [get_clocks clk_ref] -to [get_cells {integral.freeze_sync* integral.relock_sync*}]
set_false_path -from [get_clocks clk_fb] -to [get_cells {integral.toggle_meta*}]

# early_sd loads early_fb one clk_sd period after toggle_meta saw the capture, so the decision
# must settle within that period less 100 ps for the skew of the two clock trees.
set_max_delay -ignore_clock_latency 500 -from [get_cells {integral.early_fb*}] -to [get_cells {integral.early_sd*}]
set_false_path -hold -from [get_cells {integral.early_fb*}] -to [get_cells {integral.early_sd*}]

# Gray counts into clk_ref move one bit per source edge, so their bits' skew stays under a
# source period. The hold check has no meaning across the two clocks.
set_max_delay -ignore_clock_latency 600 -from [get_clocks clk_sd] -to [get_cells {gray_sync.meta* sd_counter.read_sync.meta*}]
set_max_delay -ignore_clock_latency 1000 -from [get_clocks clk_fb] -to [get_cells {fb_counter.read_sync.meta*}]
set_false_path -hold -from [get_clocks {clk_sd clk_fb}] -to [get_cells {gray_sync.meta* sd_counter.read_sync.meta* fb_counter.read_sync.meta*}]
