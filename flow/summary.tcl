# Figures of a finished flow run: violations, worst slack and areas
#
#   tclsh flow/summary.tcl WORK_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require gazalf_meas

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/summary.tcl WORK_FOLDER"
    exit 2
}
set work [lindex $argv 0]
set reports [file join $work reports ihp-sg13g2 dcoc base]

set channel [open [file join $work report.log]]
set report [read $channel]
close $channel
set figures [gazalf::printed_figures $report {
    setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
    unrouted_nets antenna_nets core_area_um2 die_area_um2 die_width_um die_height_um cell_area_um2
}]

set route_drc [gazalf::route_drc_violations [file join $reports 5_route_drc.rpt]]

# The kit's global density and coverage rules judge a whole chip after its
# fill, so they are printed apart and not counted for a block alone.
set layout_drc 0
set density_rules {}
dict for {rule entry} [gazalf::klayout_drc_items [file join $reports 6_drc.lyrdb]] {
    lassign $entry count area_rule
    if {$area_rule} {
        lappend density_rules $rule
    } else {
        puts "layout rule $rule: $count"
        incr layout_drc $count
    }
}

set violations [expr {$route_drc + $layout_drc + [dict get $figures antenna_nets] + [dict get $figures unrouted_nets]}]
puts "route_drc = $route_drc"
puts "layout_drc = $layout_drc"
puts "antenna_nets = [dict get $figures antenna_nets]"
puts "unrouted_nets = [dict get $figures unrouted_nets]"
puts "density_rules_unmet = [llength $density_rules]"
if {[llength $density_rules] > 0} {
    puts "density rules left to the chip's fill: [join $density_rules {, }]"
}
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $figures setup_slack_${corner}_ns]"
    puts "hold_slack_${corner}_ns = [dict get $figures hold_slack_${corner}_ns]"
}
foreach name {core_area_um2 die_area_um2 die_width_um die_height_um cell_area_um2} {
    puts "$name = [dict get $figures $name]"
}
puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" [expr {min([dict get $figures setup_slack_slow_ns], [dict get $figures setup_slack_fast_ns])}]]
puts [format "hold_slack_ns = %.3f" [expr {min([dict get $figures hold_slack_slow_ns], [dict get $figures hold_slack_fast_ns])}]]
