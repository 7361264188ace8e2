# ----------------------------------------------------------------------------
# time_routed.tcl : routed controller timing at one corner
# ----------------------------------------------------------------------------

set results $::env(LIEDA_RESULTS)

# ==== Design at one corner ===================================================

read_liberty $::env(LIEDA_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(LIEDA_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef

set report [open $::env(LIEDA_TIMING) w]
puts $report "corner $::env(LIEDA_CORNER)"

# ==== Slack ==================================================================

puts $report [format "setup_slack %.4f" [worst_slack -max]]
puts $report [format "hold_slack %.4f" [worst_slack -min]]

# ==== Unrouted nets ==========================================================

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts $report "unrouted $unrouted"

# ==== Output arrivals ========================================================

# The late arrival of each edge from CLK, clock tree included
foreach port [get_ports {col[*] rowe[*] rowo[*] top sel[*] bias_en amp_en ready}] {
    set times {}
    foreach edge {rise fall} {
        set path [lindex [find_timing_paths -from [get_clocks clk] -${edge}_to $port -path_delay max] 0]
        if {$path eq ""} { error "no path from clk to [get_full_name $port]" }
        lappend times [format %.4f [get_property [lindex [get_property $path points] end] arrival]]
    }
    puts $report "arrival [get_full_name $port] [join $times { }]"
}
close $report
