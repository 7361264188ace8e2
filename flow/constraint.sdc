# ----------------------------------------------------------------------------
# constraint.sdc : controller clock, pins, spine and switch-line window
# ----------------------------------------------------------------------------

# ==== Clocks =================================================================

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# The spine leaves its own gate on CLK and drives the line latches outside.
# Its clock is made only on the built tree, so that the tree builder never
# meets a clock on an output port.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name spine -source [get_ports clk] -divide_by 1 [get_ports spine]
    set_propagated_clock [get_clocks {clk spine}]
}

# ==== Derate =================================================================

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ==== Inputs =================================================================

# D changes at the falling edge of CLK through 100 ohm with 200 ps edges
set_input_transition 0.2 [all_inputs]
set_input_delay -clock clk -clock_fall -max 0.3 [get_ports {d[*]}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {d[*]}]

# PD and RST_N are asynchronous. PD enables the clock gate directly and
# enters the synchroniser, RST_N clears every register. Both keep a bound
# on their delay and no hold check.
set_max_delay 5.0 -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# ==== Outputs ================================================================

# Every output drives a line driver of the analog core, a few fF of gate
set_load 0.005 [all_outputs]
set lines [get_ports {col[*] rowe[*] rowo[*] top sel[*]}]
set flags [get_ports {bias_en amp_en ready}]

# Output budgets count from the registers' mean clock arrival, so that the
# same numbers hold on the ideal clock and on the built tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The enables and READY only need to arrive within half a period
set_output_delay {*}$outside -max [expr {$period / 2}] $flags

# ==== Switch-line window =====================================================

# Every switch line must arrive within line_late of the mean clock arrival at
# the slow corner, which pulls the late lines in. Tighter bounds leave setup
# misses that sizing can't close, because the spread left is the rise and
# fall difference of the line's own register and port buffer.
set line_late   1.22
set uncertainty 0.1
set_output_delay {*}$outside -max [expr {$period - $uncertainty - $line_late}] $lines

# No line or flag may change before the mean clock arrival. The spine runs
# ahead of the registers by design and has no such bound.
set_output_delay {*}$outside -min 0.0 [concat $lines $flags]

# ==== Spine hold =============================================================

# The line latches close at the spine's rising edge, so every line must
# arrive at least spine_hold after that edge. This is a hold check against
# the spine and is repaired like any other. The spine pin carries only the
# 5 fF of set_load above, not the 41 latches that it drives in the macro.
set spine_hold 0.15
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_output_delay -clock spine -min [expr {-$spine_hold}] -add_delay $lines
}
