current_design pll_logic

# times in ps, loads in fF

# clocks
# clk4 comes first, because synthesis takes the first period as its target. It is a quarter of the
# ring and counts up to 2.3 GHz in calibration (vhi on the band found with the preset buffer 65 mV
# low, ff). The search races it faster while the window is closed and every clk4 flop holds.
create_clock -name clk4 -period 430 [get_ports clk4]
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name ref_late -period 4000 [get_ports ref_late]

# fb reaches 866 MHz when the search races code 0 on vtop at ff_hot with N = 16
create_clock -name fb -period 1000 [get_ports fb]
create_clock -name fb_late -period 1000 [get_ports fb_late]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set control_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set control_outputs [all_outputs]

# the flow's threshold voltage sets the buffer's suffix
set driver [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $driver -pin Y [all_inputs]
set_load 2 $control_outputs

set_input_delay -clock ref_clk -max 1000 $control_inputs
set_input_delay -clock ref_clk -min 50 $control_inputs
set_output_delay -clock ref_clk -max 1000 $control_outputs
set_output_delay -clock ref_clk -min 0 $control_outputs

# rst_n is released through the two-flop reset synchroniser on ref_clk
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# up and dn are sampled on purpose at ref_late and fb_late, and each sample goes through a
# two-flop synchroniser on ref_clk. Their wires are bounded so the window stays symmetric.
set_input_delay -clock ref_late 0 [get_ports up]
set_input_delay -clock fb_late 0 [get_ports dn]
set_max_delay -ignore_clock_latency 100 -from [get_ports up]
set_max_delay -ignore_clock_latency 100 -from [get_ports dn]
set_false_path -hold -from [get_ports {up dn}]

# crossings
# window meets a two-flop synchroniser, and no clk4 flop moves on the reset's release while it is low
set_max_delay -ignore_clock_latency 430 -from [get_clocks ref_clk] -to [get_clocks clk4]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk4]

# gain_cal samples the count four ref_clk cycles after the window has closed, so it is static
set_max_delay -ignore_clock_latency 4000 -from [get_clocks clk4] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks clk4] -to [get_clocks ref_clk]

# the reference count enters ref_watch as a gray code, and clear and the reset come from flops
set_max_delay -ignore_clock_latency 1000 -from [get_clocks ref_clk] -to [get_clocks {fb fb_late ref_late}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks {fb fb_late ref_late}]

# the fb edge counts cross as gray codes, lost and the up and dn samples through two-flop synchronisers
set_max_delay -ignore_clock_latency 1000 -from [get_clocks {fb fb_late ref_late}] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks {fb fb_late ref_late}] -to [get_clocks ref_clk]

# lost acts on the pump, the selects, LOCK and err at once, within the outputs' 1000 ps budget
set_max_delay -ignore_clock_latency 2000 -from [get_clocks fb] -to $control_outputs
