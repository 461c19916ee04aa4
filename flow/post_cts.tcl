# After the clock tree is built (ORFS's POST_CTS_TCL), before any timing repair:
#
# 1. The two clock trees balanced by hand. clk_i and clk2x_i are one timing domain (their rising
#    edges coincide at the ports), but the flow builds a tree for each: clk_i's, for about 3,400
#    registers, arrives about 270 ps later at the slow corner than clk2x_i's, for 72. That skew
#    is lost by every path between the two: the reset's release must reach the serialiser
#    registers (clk2x_i) within the 625 ps after a falling edge of clk_i, counted from clk_i's
#    tree. Buffers are added, one at a time, between the port clk2x_i and its tree until its mean
#    arrival at the registers is within half a buffer of a target at the slow corner (at most 16):
#    clk2x_i's tree left 110 ps ahead of clk_i's on these placement estimates. The release run of
#    2026-12-20 balanced the two to -13.9 ps here, and on its routed, extracted layout clk_i's tree
#    came out 69 ps nearer to clk2x_i's than these estimates had it (292.9 ps against 375.7 ps), so
#    the crossing word_q (clk_i) to data_q (clk2x_i) missed hold by 11 ps. A target of 110 ps
#    left clk2x_i 43.1 ps ahead on the routed layout of 2026-12-20 (docs/notes/flow-bring-up.md):
#    the crossing's hold gains about 120 ps, its setup (625 ps less a short path) and the reset's
#    recovery into the clk2x_i registers lose as much, which the repair below sees on the
#    estimates.
# 2. The SDC again, so that the port budgets count from the built trees' mean arrival at the
#    registers, then the flow's own timing repair and a legal placement. The stock step's own
#    repair is skipped (SKIP_CTS_REPAIR_TIMING = 1), since it would repair against the budgets as
#    they stood before the tree.
# the sign-off command's SDC helpers (at_mean_arrival, mean_clock_arrival): the flow bench sets
# VEPOD_SIGNOFF_SDC to the sdc.tcl beside the signoff command on PATH (benches/flow/flow.py)
if {![info exists ::env(VEPOD_SIGNOFF_SDC)]} { error "VEPOD_SIGNOFF_SDC is not set (the signoff command's sdc.tcl)" }
source $::env(VEPOD_SIGNOFF_SDC)
set ::clock_tree_built 1
set_propagated_clock [all_clocks]
estimate_parasitics -placement

proc vepod_clock_gap {} {
    expr {[mean_clock_arrival clk_i slow] - [mean_clock_arrival clk2x_i slow]}
}
set gap [vepod_clock_gap]
set target 110.0
set step 0.0
set added 0
puts "VEPOD clock balance: clk_i arrives [format %.1f $gap] ps after clk2x_i at the slow corner (target [format %.1f $target] ps)"
while {$added < 16 && $gap - $target > 0.5 * $step} {
    # the port's own net keeps the port's name; each buffer goes between the port and the last
    insert_buffer -buffer_cell BUFx4_ASAP7_75t_R -net [get_nets clk2x_i] \
        -buffer_name vepod_clk2x_delay_$added
    incr added
    estimate_parasitics -placement
    set was $gap
    set gap [vepod_clock_gap]
    set step [expr {$was - $gap}]
    if {$step <= 0} { error "a buffer ahead of clk2x_i's tree did not delay it ($was ps, then $gap ps)" }
    puts "VEPOD clock balance: buffer $added, gap [format %.1f $gap] ps (this buffer [format %.1f $step] ps)"
}
detailed_placement

source $::env(VEPOD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
