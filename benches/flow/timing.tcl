# timing.tcl: vepod_ctrl's final layout timed at one Liberty corner (benches/flow/flow.py runs it
# once for the slow and once for the fast corner, so that no latency mixes the two).
#
# Reads the flow's final database and its extracted parasitics (6_final.odb, 6_final.spef, from
# OpenRCX on the routed layout with the kit's rules), the corner's Liberty alone, and the
# project's SDC with the tree built (port budgets from this corner's mean clock arrival), then
# prints, in ps as the kit's Liberty gives them:
#   VEPOD period_ps <period>               the clock on port clk_i (the word clock), as timed
#   VEPOD period2x_ps <period>             the clock on port clk2x_i
#   VEPOD setup_ps <worst setup slack>     every path group, recovery included
#   VEPOD hold_ps <worst hold slack>       removal included
#   VEPOD unclocked <count>                register clock pins that no clock reaches
#   VEPOD unconstrained <count>            endpoints that no constraint reaches
#   VEPOD time_unit <seconds>              the session's time unit
#   VEPOD cells, cell_area_um2, core_area_um2   the layout's size (cells with a signal pin)
# Environment: VEPOD_ODB, VEPOD_SPEF, VEPOD_SDC, VEPOD_LIBS (space-separated), VEPOD_REPORT.
foreach name {VEPOD_ODB VEPOD_SPEF VEPOD_SDC VEPOD_LIBS VEPOD_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "timing.tcl: $name is not set" }
}
# The reset's recovery and removal are timed (rst_ni's budget in the SDC), whatever the default.
set ::sta_recovery_removal_checks_enabled 1
foreach lib $::env(VEPOD_LIBS) { read_liberty $lib }
read_db $::env(VEPOD_ODB)
read_spef $::env(VEPOD_SPEF)
set ::clock_tree_built 1
source $::env(VEPOD_SDC)

# OpenSTA's check_setup lists: register clock pins that no clock reaches, and endpoints that no
# constraint reaches (each error is its message followed by the objects it names).
proc check_count {no_clock unconstrained} {
    set count 0
    foreach error [sta::check_timing_cmd 0 0 0 $no_clock $unconstrained 0 0] {
        incr count [expr {[llength $error] - 1}]
    }
    return $count
}
set unclocked [check_count 1 0]
set unconstrained [check_count 0 1]
check_setup -verbose > $::env(VEPOD_REPORT).check_setup
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(VEPOD_REPORT).setup
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $::env(VEPOD_REPORT).hold
report_check_types -max_slew -max_capacitance -violators > $::env(VEPOD_REPORT).electrical

# A clock's period as the timer holds it, found by the port it is defined on (not by its name), so
# that a constraint on the wrong port is timed as it stands.
proc period_on_port {port} {
    set found {}
    foreach clock [all_clocks] {
        foreach source [get_property $clock sources] {
            if {[get_full_name $source] eq $port} { lappend found [get_property $clock period] }
        }
    }
    if {[llength $found] != 1} { error "timing.tcl: [llength $found] clocks on port $port, not one" }
    return [lindex $found 0]
}
puts "VEPOD period_ps [period_on_port clk_i]"
puts "VEPOD period2x_ps [period_on_port clk2x_i]"
puts "VEPOD setup_ps [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "VEPOD hold_ps [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "VEPOD unclocked $unclocked"
puts "VEPOD unconstrained $unconstrained"
puts "VEPOD time_unit [sta::unit_scale time]"

# The layout's size from its database: cells with a signal pin (fill, decap and tap cells have
# none), their area, and the core's area, in um^2.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set signal 0
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] in {SIGNAL CLOCK}} { set signal 1; break }
    }
    if {!$signal} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
puts "VEPOD cells $cells"
puts "VEPOD cell_area_um2 $cell_area"
puts "VEPOD core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
