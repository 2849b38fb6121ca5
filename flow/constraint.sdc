# ------------------------------------------------------------------------------
# constraint.sdc    stage_code timing at the 20 MS/s period
# ------------------------------------------------------------------------------

current_design stage_code

set period 50.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# The latches change dp and dn only after the fall of phi1, half a period
# after clk rises, and the decoder settles them within 2 ns of it.
set_input_delay -clock clk -max [expr {0.5 * $period + 2.0}] [get_ports {dp dn}]
set_input_delay -clock clk -min [expr {0.5 * $period - 1.0}] [get_ports {dp dn}]

# rst_n and pd come from registers of the back end on the same clock.
set_input_delay  -clock clk -max [expr {0.2 * $period}] [get_ports {rst_n pd}]
set_input_delay  -clock clk -min 0.0                    [get_ports {rst_n pd}]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {dp dn}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
