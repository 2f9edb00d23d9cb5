# mantx_beam constraints

# clock, 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set inputs [get_ports {rst_n tx fire count[*] half[*] delay[*] dead[*]}]
set outputs [get_ports {hs_on[*] ls_on[*] keep[*] restore[*] rx_on[*] ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs

# outputs to the translators, the receive path and the array controller
set_output_delay -max 2.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# Bound the asynchronous inputs to one cycle and drop their hold checks: fire goes through two
# flip-flops, tx is held in one before each sequencer's two, rst_n releases through its own two, dead
# is sampled only while reset holds, and count, half and delay are taken two cycles after fire's first
# sampling edge, and must be steady from fire's rise until ready falls.
set_input_delay 0.0 -clock clk $inputs
set_max_delay 10.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
