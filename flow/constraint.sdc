# Clocks of the logic: refclk from refbuf and fb from the divider
current_design pll_ctrl

set ref_period 20.0
set fb_period 5.0
set io_share 0.2

create_clock -name refclk -period $ref_period [get_ports refclk]
create_clock -name fb -period $fb_period [get_ports fb]

# The feedback counter hands its count over through a two-flop handshake, so no path between
# the two clocks is timed
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks fb]

# The register port, phase_up and phase_dn and every output belong to refclk
set_input_delay [expr {$ref_period * $io_share}] -clock refclk [get_ports {phase_up phase_dn reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay [expr {$ref_period * $io_share}] -clock refclk [all_outputs]

# rst_n only clears the reset synchronisers, which release it on their own clock, so its
# assertion is not timed
set_false_path -from [get_ports rst_n]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {phase_up phase_dn reg_addr[*] reg_wdata[*] reg_we rst_n}]

# 5 % on every delay, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05
