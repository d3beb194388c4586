# port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

set clk_period 45.45
set half_period [expr {$clk_period / 2}]

# the chip's 22 MHz clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

set outside [at_mean_arrival clk]
set analog_outputs [get_ports {trk cmp_en pd_a wake bias_off b[*] bn[*]}]
set chip_outputs [get_ports {dout[*] drdy}]

# comp: the falling edge starts the comparator through phase_gen's clkc gates (1 ns),
# its decision takes at most 5 ns to the sr latch output; it holds until the next decision
set_input_delay {*}$outside -clock_fall -max 6.0 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports comp]

# pd: clears the two-flop reset synchroniser at once, and every other register through
# it; its release may come at any time, as the second flip-flop gives the first a cycle
# to resolve. Budgeted as a register of the chip's 22 MHz domain: its clock to output
# and the wire across the chip take up to 30% of the period; next to the macro it can
# arrive at once
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] [get_ports pd]
set_input_delay {*}$outside -min 0.0 [get_ports pd]

# lp: the chip's pin into two flip-flops of its own, any time; budgeted as pd
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] [get_ports lp]
set_input_delay {*}$outside -min 0.0 [get_ports lp]

# dout, drdy: registers of the chip's 22 MHz domain on the next rising edge,
# their setup and the wire across the chip within 30% of the period
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs

# to the analog part: phase_gen and the dac drivers act at the falling edge;
# the dac settles in what is left of the high phase once the outputs are at
# the pins, which may take at most 5 ns from the rising edge; bias_off, to
# bias_cell, is held to the same budget
set_output_delay {*}$outside -clock_fall -max [expr {$half_period - 5.0}] $analog_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 $analog_outputs
