# Records the simulator time of each bench of a sign-off run:
# ci_time.tcl SPEC_DIR TABLE.rst COMMAND. Text of TABLE.rst from the line
# that starts with ".. Kept by hand" on is carried over.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gazalf_meas

lassign $argv spec table_path command
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/ci_time.tcl SPEC_DIR TABLE.rst COMMAND"
    exit 1
}
set times [gazalf::bench_seconds $spec]

# the hand-written part of an earlier table
set kept {}
if {[file exists $table_path]} {
    set channel [open $table_path]
    set old [read $channel]
    close $channel
    set start [string first "\n.. Kept by hand" $old]
    if {$start >= 0} {
        set kept [string range $old $start+1 end]
    }
}

# benches by time, longest first
set rows [lsort -integer -decreasing -index 2 [lmap {bench entry} $times {list $bench {*}$entry}]]
set runs 0
set seconds 0
foreach row $rows {
    incr runs [lindex $row 1]
    incr seconds [lindex $row 2]
}

set f [open $table_path w]
puts $f ".. Written by benches/ci_time.tcl from the run below; do not edit above the kept part.\n"
puts $f "Simulator time of the sign-off benches\n======================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "No run records its CPU time, so the seconds below are wall time: for each"
puts $f "run, from the first file written in its folder to the last, to the whole"
puts $f "second. A run is one single-threaded ngspice, or a command bench that runs"
puts $f "ngspice in sequence, so where every run has a core of its own this is the"
puts $f "run's CPU time.\n"
puts $f ".. csv-table::\n   :header: Bench, Runs, Seconds, Seconds a run\n"
foreach row $rows {
    lassign $row bench count time
    puts $f "   $bench, $count, $time, [format %.1f [expr {double($time) / $count}]]"
}
puts $f "   Total, $runs, $seconds,"
if {$kept ne {}} {
    puts -nonewline $f \n$kept
}
close $f
puts "$table_path: $runs runs, $seconds s"
