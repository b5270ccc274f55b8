# sar_out timing
current_design sar_out

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The converter changes D and DEC only at CAPTURE and holds them until the next CAPTURE: from
# 3 ns after the clock edge, and at the latest 9.0 ns after it, where the timeout ends a
# conversion at 55 % duty at the slow corners (5.5 ns, t_d of 2.96 ns and 0.50 ns from TRACK to
# the captured outputs). Its capture latch is about as strong as the smallest buffer.
set converter_ports [get_ports {d[*] dec[*]}]
set_input_delay -clock clk -max 9.0 $converter_ports
set_input_delay -clock clk -min 3.0 $converter_ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $converter_ports

# rst_n is assumed to come from a reset synchroniser on clk in the receiver, so its release is
# timed (recovery and removal) like a register output with a short route.
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.3 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

# CODE, VALID and META are registered by the baseband logic on the same edge. Half the period
# is left to it for the route and its register's setup, and the load is about 100 um of wire
# with one register input.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
