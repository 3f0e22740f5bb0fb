# islet_ctrl constraints

# The platform reads the synthesis target from the line "set clk_period"
set clk_period 250.0
set io_delay [expr {0.25 * $clk_period}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# Clocked inputs and outputs
set clocked_inputs [get_ports {test cmp}]
set_input_delay -max $io_delay -clock clk $clocked_inputs
set_input_delay -min 0 -clock clk $clocked_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Asynchronous inputs
# rst_n and en clear registers and gate outputs with no clock edge, and
# bias_ok enters a two-stage synchroniser. Their arrival is not tied to clk,
# so they have no hold or removal check. A bound of half a period from a zero
# input delay takes the place of a false path.
set async_inputs [get_ports {rst_n en bias_ok}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
