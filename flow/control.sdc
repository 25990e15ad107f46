current_design control

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports drive and load kit buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# sync comes from a link flip-flop on clk, and every output but cmp_clk leaves a fifth of the
# period outside
set io_delay [expr {0.2 * $clk_period}]
set outputs [get_ports {lo en int_rst cal trim[*] half bit_out bit_valid cal_done}]
set_input_delay -max $io_delay -clock clk [get_ports sync]
set_input_delay -min 0 -clock clk [get_ports sync]
set_output_delay -max $io_delay -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# The comparator strobes on cmp_clk, which rises on a falling clk edge, and its decision is read
# on the next falling edge, a whole clk later. cmp_clk must leave within strobe_delay of its edge,
# and the comparator gets resolution from cmp_clk at the logic to its buffered decision, the limit
# of the decision_resolution row.
set strobe_delay 2.0
set resolution 5.0
set_output_delay -max [expr {$clk_period - $strobe_delay}] -clock clk -clock_fall [get_ports cmp_clk]
set_output_delay -min 0 -clock clk -clock_fall [get_ports cmp_clk]
set_input_delay -max [expr {$strobe_delay + $resolution}] -clock clk -clock_fall [get_ports decision]

# The SR latch holds the decision from one strobe to the next, so nothing moves it near the edge
# that reads it, and the minimum delay only keeps a hold check.
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports decision]

# rst_n is asynchronous and only clears the synchroniser, so it keeps a bound and loses its hold check
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
