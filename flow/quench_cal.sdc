create_clock -name clk_ref -period 100 [get_ports clk_ref]
create_clock -name qclk -period 50 [get_ports qclk]
set_clock_uncertainty 0.25 [all_clocks]

# The count crosses into the reference domain as Gray code through two flip-flops, and the ring
# domain releases its own reset on qclk, so no path between the clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks qclk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay 20 -clock clk_ref [get_ports {rst_n start}]
set_output_delay 20 -clock clk_ref [get_ports {code[*] done fail}]
set_load 0.02 [all_outputs]
