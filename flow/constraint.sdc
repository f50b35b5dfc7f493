# =============================================================================
# constraint.sdc      Clock, ports and derate of the trim logic
# =============================================================================

current_design lazref_trim_calc

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

# 50 MHz is within reach of every digital channel of the production tester,
# and the 33-cycle search then ends in under 1 us, far inside the wait for
# V_REF to settle after a code change.
set clock_period 20.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set data_inputs [delete_from_list [all_inputs] [get_ports clk]]

# The tester holds its inputs for at least 1 ns after the clock edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay  -max [expr 0.2 * $clock_period] -clock clk $data_inputs
set_input_delay  -min 1.0                        -clock clk $data_inputs

set_load 0.02 [all_outputs]
set_output_delay -max [expr 0.2 * $clock_period] -clock clk [all_outputs]
set_output_delay -min 0.0                        -clock clk [all_outputs]

# -----------------------------------------------------------------------------
# On-chip variation
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
