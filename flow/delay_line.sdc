current_design delay_line

# CLOCK
set period 81.380
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# din and rst_n come from registers on the same clock. The minimum delay of
# 0.1 ns lies below the kit flip-flop's least clock-to-q.
set inputs [get_ports {din rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -pin Q $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_input_delay -clock clk -max 10.0 $inputs

# OUTPUTS
set outputs [get_ports {q[*]}]
set_load 0.05 $outputs    ;# tap input inverter and the wire across the array

# The tap latches close on the rising edge of the same clk that reaches this
# block's clock port. Every q must change at least 0.1 ns after that edge, the
# margin that the taps ask above the latch's own hold, so the minimum output
# delay is -0.1 ns against the ideal edge at the port.
set_output_delay -clock clk -min -0.1 $outputs

# The latches open at the falling edge, and q must be settled 10 ns before it.
set_output_delay -clock clk -max [expr {$period / 2 + 10.0}] $outputs
