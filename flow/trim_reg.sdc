# trim_reg: serial trim port clocked by the production tester

current_design trim_reg

# The tester loads five bits once after power-up, so speed hardly matters.
# We use 20 ns (50 MHz), which every tester channel can reach.
set clk_period 20.0
create_clock -name sclk -period $clk_period [get_ports sclk]

set port_inputs [get_ports {sdi load rst_n}]
set port_outputs [all_outputs]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $port_outputs

# The tester changes sdi, load and rst_n on the falling edge of sclk, half a
# period from the capturing edge. We allow 10 % of the period either side of
# that edge for the tester's edge placement and the board, which also times the
# release of rst_n (recovery and removal) against the same edge.
set_input_delay -max [expr {0.6 * $clk_period}] -clock sclk $port_inputs
set_input_delay -min [expr {0.4 * $clk_period}] -clock sclk $port_inputs

# The tester strobes sdo 20 % of the period ahead of the next rising edge, to
# cover its strobe setup and the board. trim[4:0] gets the same budget, so the
# bias DAC sees a new code within the cycle of the load edge. Both must hold
# their old value at least until the edge itself.
set_output_delay -max [expr {0.2 * $clk_period}] -clock sclk $port_outputs
set_output_delay -min 0.0 -clock sclk $port_outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
