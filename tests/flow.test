# Reports of the stock OpenROAD flow

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas

set cases [file join $test_directory cases]

test flow-1.1 {two router violations} -body {
    gazalf::route_drc_violations [file join $cases route_drc_two.rpt]
} -result 2

test flow-1.2 {clean router report is empty} -body {
    gazalf::route_drc_violations [file join $cases route_drc_clean.rpt]
} -result 0

test flow-1.3 {missing router report} -body {
    gazalf::route_drc_violations [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {route_drc_violations: no report '*no_such_report.rpt'}

test flow-1.4 {garbled router report} -body {
    gazalf::route_drc_violations [file join $cases route_drc_garbled.rpt]
} -returnCodes error -match glob -result {route_drc_violations: unread line 'Number of violations = 3'*}

test flow-2.1 {layout items by rule, density rules marked} -body {
    gazalf::klayout_drc_items [file join $cases klayout_drc.lyrdb]
} -result {M1.b {2 0} M1.j/k {1 1}}

test flow-2.2 {truncated layout report} -body {
    gazalf::klayout_drc_items [file join $cases klayout_drc_truncated.lyrdb]
} -returnCodes error -match glob -result {klayout_drc_items: '*' is not a whole KLayout report database}

test flow-2.3 {missing layout report} -body {
    gazalf::klayout_drc_items [file join $cases no_such_report.lyrdb]
} -returnCodes error -match glob -result {klayout_drc_items: no report '*'}

test flow-3.1 {figures by name} -body {
    gazalf::printed_figures "note\nhold_slack_fast_ns = -0.125\nunrouted_nets = 3\n" {unrouted_nets hold_slack_fast_ns}
} -result {unrouted_nets 3 hold_slack_fast_ns -0.125}

test flow-3.2 {a missing figure} -body {
    gazalf::printed_figures "unrouted_nets = 0\n" {unrouted_nets antenna_nets}
} -returnCodes error -result {printed_figures: no figure 'antenna_nets'}

test flow-3.3 {a figure that is no number} -body {
    gazalf::printed_figures "antenna_nets = nan\n" {antenna_nets}
} -returnCodes error -result {printed_figures: 'nan' in antenna_nets is not a finite number}

test flow-3.4 {a figure printed twice} -body {
    gazalf::printed_figures "antenna_nets = 0\nantenna_nets = 2\n" {antenna_nets}
} -returnCodes error -result {printed_figures: figure 'antenna_nets' printed 2 times}

cleanupTests
