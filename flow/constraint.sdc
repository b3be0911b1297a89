# galia_ctrl is combinational. A virtual clock of 2 ns stands for the digital
# core that drives RANGE and PD; input and output delays of 20% each leave
# 1.2 ns for every path from an input to an output.
current_design galia_ctrl

set clk_period 2.0
set io_delay [expr {$clk_period * 0.2}]
create_clock -name vclk -period $clk_period

set_input_delay $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# Driven by a small buffer of the digital core; each range output drives at
# most about 0.2 pF of footer and switch gates in the receiver
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.2 [get_ports {PD_B FT FT_B SLOW SLOW_B TURB TURB_B DOUT_EN}]

# The trim lines are static and drive four switch gates of the bias resistor
# (about 20 fF with their wire). A 0.2 pF load here would make the flow put
# an sg13g2_buf_8 on each, which leaks about 37 nA at ff_hot in power-down.
set_load 0.02 [get_ports {TR[*]}]
