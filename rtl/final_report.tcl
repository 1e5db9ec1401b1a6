# Figures of the routed block for the flow bench, one line each, from the final database with its
# extracted parasitics still loaded
set path $::env(REPORTS_DIR)/6_register_figures.rpt
set out [open $path w]

# slack by corner
puts $out "setup slack slow [format %.4f [sta::worst_slack -max -corner slow]]"
puts $out "hold slack fast [format %.4f [sta::worst_slack -min -corner fast]]"

# instances left unplaced
set block [ord::get_db_block]
set unplaced 0
foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] ni {PLACED FIRM LOCKED COVER}} {
        incr unplaced
    }
}
puts $out "unplaced instances $unplaced"

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $out "unrouted nets $unrouted"
close $out

report_checks -corner slow -path_delay max -format full_clock_expanded > $::env(REPORTS_DIR)/6_register_setup_slow.rpt
report_checks -corner fast -path_delay min -format full_clock_expanded > $::env(REPORTS_DIR)/6_register_hold_fast.rpt
