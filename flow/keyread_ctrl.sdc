# keyread_ctrl at 20 MHz

set period 50.0
set port_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Ports
set inputs [list [get_ports rst_n] [get_ports start] [get_ports q_up] [get_ports q_dn]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# The logic launches and captures on the falling edge, while the comparator latches and the
# analog switches work from the rising edge, so each port path has half a period. We give the
# far side 20 % of the period (10 ns), well over the 3 ns or so that the comparators take to
# settle q. rst_n and start are synchronised inside, so their delays only bound the wire.
set_input_delay -max $port_delay -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
