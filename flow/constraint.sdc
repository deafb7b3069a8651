current_design rudil_ctrl

# clocks
create_clock -name clk_ref100 -period 9.5 [get_ports clk_ref100]
create_clock -name clk_fb100 -period 8.5 [get_ports clk_fb100]

# the flow sources this file again once the tree is built, and create_clock
# would otherwise leave the clocks ideal for the repair that follows
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs [get_ports {rst_n vlow vhigh hi reg_addr[*] reg_write reg_wdata[*]}]
set data_outputs [get_ports {en preset band[*] icp[*] trim[*] chop locked loss_of_lock drift cal_failed fb_absent ref_absent reg_rdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk_ref100 -max 2.0 $data_inputs
set_input_delay -clock clk_ref100 -min 0.1 $data_inputs
set_output_delay -clock clk_ref100 -max 2.0 $data_outputs
set_output_delay -clock clk_ref100 -min 0.0 $data_outputs

# the two clocks are unrelated until lock, and every crossing goes through a
# synchroniser or the held count bus, which is bounded to one period of the
# capturing clock here instead of being cut
set_max_delay -ignore_clock_latency 8.5 -from [get_clocks clk_ref100] -to [get_clocks clk_fb100]
set_max_delay -ignore_clock_latency 9.5 -from [get_clocks clk_fb100] -to [get_clocks clk_ref100]
set_false_path -hold -from [get_clocks clk_ref100] -to [get_clocks clk_fb100]
set_false_path -hold -from [get_clocks clk_fb100] -to [get_clocks clk_ref100]
