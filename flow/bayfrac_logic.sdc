# CLOCKS
create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name fb_clk -period 7 [get_ports fb_clk]

# The domains meet at the first flop of every synchronizer and at the
# handshake's word, which stays still while fb_clk takes it. No path
# between the clocks is timed.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_clk]

# INPUTS
set_input_delay 0 -clock ref_clk [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]
set_input_delay 0 -clock fb_clk [get_ports late]
set_input_delay 0 -clock ref_clk -add_delay [get_ports late]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {reg_addr[*] reg_wdata[*] reg_we late rst_n}]

# The reset is asserted asynchronously and released through a synchronizer
# in each domain.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# Every output drives 18 fF, about four inverter inputs.
set_output_delay 0 -clock ref_clk [get_ports {reg_rdata[*] lock band[*] trim[*] hold force_up force_down}]
set_output_delay 0 -clock fb_clk [get_ports {n[*] d[*]}]
set_load 0.018 [all_outputs]
