# ==============================================================================
# constraint.sdc  timing of orgbal_seq at 80 MHz
# ==============================================================================

current_design orgbal_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period   12.5
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

# The bench feeds every input through a kit buffer and the clock through clkbuf_4
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set async_inputs [get_ports {rst_n test_en}]

set_input_delay  -clock clk -max $io_delay [get_ports cmp]
set_input_delay  -clock clk -min 0.0       [get_ports cmp]
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0       [all_outputs]

# rst_n and test_en clear the sequencer at once and are released through
# the two-stage synchronizer, so they keep a one-period bound on setup only.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
