# After the clock tree is built (ORFS's POST_CTS_TCL), before any timing repair: the SDC again,
# so that the port budgets count from the built trees' mean arrival at the registers, then the
# flow's own timing repair and a legal placement. The stock step's own repair is skipped
# (SKIP_CTS_REPAIR_TIMING = 1), since it would repair against the budgets as they stood before
# the tree. The stock clock tree step builds both trees (clk_i's and clk2x_i's); nothing here
# moves one against the other: the gearboxes' crossing between them has half a word clock of
# setup and of hold (gear16to8's header, flow/vepod_ctrl.sdc).
# The SDC sources the sign-off command's helpers itself (VEPOD_SIGNOFF_SDC); with the tree built
# they count the budgets from the trees' mean arrival and propagate the clocks.
set ::clock_tree_built 1
source $::env(VEPOD_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
