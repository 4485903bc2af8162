# Trim logic constraints

current_design tnull_trim

set clk_period 50.0
set io_budget [expr {0.3 * $clk_period}]

# Bench clock
# The bench drives clk through 50 ohm with 1 ns edges, so the port's slew is
# set for the built tree as well as for the ideal clock.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Wrapper's drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Input budgets
# The wrapper's registers take 30 % of the period ahead of every input. The
# count is the prescaler's held value, which stays put for a few periods
# around each read, so it keeps the same budget for hold. Start and rst_n
# come from a host register on clk and may change right after the edge.
# The reset asserts asynchronously, and its release is held to the
# registers' recovery and removal checks.
set_input_delay -max $io_budget -clock clk [get_ports {start rst_n count[*]}]
set_input_delay -min $io_budget -clock clk [get_ports {count[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {start rst_n}]

# Output budgets
# Every output goes to a wrapper register on clk, which takes 30 % of the
# period after it and has no hold time of its own.
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derate of 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
