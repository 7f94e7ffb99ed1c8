# ftr_sar and ftr_bank_sar constraints

# 10 MHz clock, in ns
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The latch resolves cmp within 30 ns of its strobe. rst_n and pd get the
# same budget, which keeps their recovery and removal checks timed.
set_input_delay [expr {0.3 * $period}] -clock clk [get_ports {cmp* rst_n pd}]

# Leave 30% of the period for the switch drivers and the DAC to settle
set_output_delay [expr {0.3 * $period}] -clock clk [all_outputs]

# Each port meets one sky130_fd_sc_hd__buf_2 and a short wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.008 [all_outputs]
