# Sessions: one ngspice in pipe mode that parses a deck once and runs the
# commands a bench sends it

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
set root [file dirname $test_directory]

# bench.tcl reads its case from signoff's environment; here a scratch folder,
# and an empty start-up file so that no user's .spiceinit is read
set dir [makeDirectory session]
set ::env(SIGNOFF_DIR) $dir
set ::env(SIGNOFF_VDD) 3.3
set ::env(SIGNOFF_TEMP) 27
set ::env(SIGNOFF_VREF) 1.2
set ::env(SPICE_USERINIT_DIR) $dir
makeFile {} .spiceinit $dir
lappend auto_path [file join $root tcl]
source [file join $root benches lib bench.tcl]

proc write_deck {name text} {
    set channel [open [file join $::dir $name.sp] w]
    puts $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

write_deck divider {* divider
v1 a 0 dc 2
r1 a mid 1k
r2 mid 0 1k
.control
set num_threads=1
.endc
.end}

test session-1.1 {an operating point in the session} -body {
    bench::session_open divider
    regexp -inline -line {^v\(mid\) = \S+$} [bench::session_do divider "op\nprint v(mid)"]
} -result {{v(mid) = 1.000000e+00}}

test session-1.2 {a value altered in the session holds for the next run} -body {
    regexp -inline -line {^v\(mid\) = \S+$} [bench::session_do divider "alter r2 = 3k\nop\nprint v(mid)"]
} -result {{v(mid) = 1.500000e+00}}

test session-1.3 {a command that ngspice does not know fails the bench} -body {
    bench::session_do divider "bogus_command"
} -returnCodes error -match glob -result {bench: divider: bogus_command: no such command*}

test session-1.4 {the log holds every run and the end marker} -body {
    bench::session_close divider
    set log [read_text [file join $dir divider.log]]
    list [regexp -all -line {^v\(mid\) = } $log] [regexp -line {^bench_done$} $log] [dict exists $bench::sessions divider]
} -result {2 1 0}

test session-2.1 {ngspice that ends in a session fails the bench} -body {
    bench::session_open divider
    bench::session_do divider quit
} -returnCodes error -match glob -result {bench: divider: ngspice ended in a session*}

write_deck broken {* a deck whose include is missing
.include no_such_file.spice
r1 a 0 1k
.end}

test session-2.2 {a deck that ngspice cannot read fails the bench} -body {
    bench::session_open broken
} -cleanup {
    catch {close [lindex [dict get $bench::sessions broken] 0]}
    catch {close [lindex [dict get $bench::sessions broken] 1]}
} -returnCodes error -match glob -result {bench: broken: *}

cleanupTests
