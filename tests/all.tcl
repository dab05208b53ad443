# Run every tests/*.test, with the misses allowed by known_misses.txt

package require tcltest 2.5

set test_directory [file dirname [file normalize [info script]]]

# scratch directory
set base /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set base $env(TMPDIR)
}
set scratch [file join $base gazalf-tests-[pid]-[clock milliseconds]]
file mkdir $scratch

# tcltest reports failures as "==== NAME DESCRIPTION FAILED". Its output
# goes to a log that is printed and then parsed.
set log [file join $scratch all.log]
tcltest::configure -testdir $test_directory -tmpdir $scratch -outfile $log {*}$argv
tcltest::runAllTests
close [tcltest::outputChannel]

set channel [open $log]
set text [read $channel]
close $channel
puts -nonewline $text

# counts and failed names
set passed 0
set failed 0
set skipped 0
set counted [regexp -line {^all\.tcl:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
    $text -> passed skipped failed]
set failures [lsort -unique [lmap {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {set name}]]
set file_errors [regexp -all -line {^Test file error:} $text]

set misses {}
set channel [open [file join $test_directory known_misses.txt]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne {} && ![string match #* $line]} {
        lappend misses [lindex [split $line] 0]
    }
}
close $channel

set unlisted {}
foreach name $failures {
    if {$name ni $misses} {
        lappend unlisted $name
    }
}
set recovered {}
foreach name $misses {
    if {$name ni $failures} {
        lappend recovered $name
    }
}

file delete -force $scratch

set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
if {[llength $unlisted] > 0} {
    puts "Failed and not in known_misses.txt: [join $unlisted {, }]"
}
if {[llength $recovered] > 0} {
    puts "Listed in known_misses.txt but did not fail: [join $recovered {, }]"
}
if {$file_errors > 0} {
    puts "$file_errors test file(s) stopped with an error"
}
puts $summary
exit [expr {!$counted || [llength $unlisted] > 0 || $file_errors > 0 || $failed > [llength $failures]}]
