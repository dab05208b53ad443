# Time taken by the runs of a sign-off folder

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas

# A file written at the given second
proc written {path second} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel x
    close $channel
    file mtime $path $second
}

# spec/BENCH/CASE as signoff leaves it: a deck bench with two runs of 40 and
# 25 s and a command bench with one run of 300 s
set spec [file join [makeDirectory runs] spec]
set t0 1798160000
written [file join $spec thd tt_code_0_range_0 cells.spice] $t0
written [file join $spec thd tt_code_0_range_0 run.sp] $t0
written [file join $spec thd tt_code_0_range_0 run.log] [expr {$t0 + 39}]
written [file join $spec thd tt_code_0_range_0 post.log] [expr {$t0 + 40}]
written [file join $spec thd slow_code_0_range_1_sample_6 cells.spice] [expr {$t0 + 3}]
written [file join $spec thd slow_code_0_range_1_sample_6 post.log] [expr {$t0 + 28}]
written [file join $spec psrr tt_range_1_sample_1 cells.spice] [expr {$t0 + 100}]
written [file join $spec psrr tt_range_1_sample_1 probe_c8.raw] [expr {$t0 + 150}]
written [file join $spec psrr tt_range_1_sample_1 command.log] [expr {$t0 + 400}]

test runs-1.1 {one run, first file to last} -body {
    gazalf::run_seconds [file join $spec thd tt_code_0_range_0]
} -result 40

test runs-1.2 {runs and seconds of each bench} -body {
    gazalf::bench_seconds $spec
} -result {psrr {1 300} thd {2 65}}

test runs-1.3 {missing folder} -body {
    gazalf::bench_seconds [file join $spec no_such_folder]
} -returnCodes error -match glob -result {bench_seconds: no folder '*no_such_folder'}

test runs-1.4 {no bench under spec} -body {
    gazalf::bench_seconds [makeDirectory empty_spec]
} -returnCodes error -match glob -result {bench_seconds: '*empty_spec' holds no bench folder}

test runs-1.5 {a bench without runs} -body {
    file mkdir [file join [makeDirectory bare] stab]
    gazalf::bench_seconds [file join [temporaryDirectory] bare]
} -returnCodes error -match glob -result {bench_seconds: '*stab' holds no run folder}

test runs-1.6 {an empty run folder} -body {
    file mkdir [file join [makeDirectory hollow] vga tt_range_0]
    gazalf::bench_seconds [file join [temporaryDirectory] hollow]
} -returnCodes error -match glob -result {run_seconds: '*tt_range_0' holds 0 files, too few for a run}

# The table that make ci-time writes
set script [file join [file dirname $test_directory] benches ci_time.tcl]
set table [file join [temporaryDirectory] ci_time.rst]

test runs-2.1 {table rows, longest bench first, and the kept part} -body {
    set channel [open $table w]
    puts $channel "old table\n\n.. Kept by hand below\n\nComparison\n"
    close $channel
    set env(GAZALF_COMMIT) abc1234
    exec tclsh $script $spec $table {signoff run signoff/gazalf.toml}
    set channel [open $table]
    set text [read $channel]
    close $channel
    list [regexp -all -inline -line {^   \S+, .*$} $text] [string match "*\n.. Kept by hand below\n\nComparison\n\n" $text] \
        [string match *old\ table* $text] [regexp {``signoff run signoff/gazalf.toml`` on commit abc1234} $text]
} -cleanup {
    file delete $table
} -result {{{   psrr, 1, 300, 300.0} {   thd, 2, 65, 32.5} {   Total, 3, 365,}} 1 0 1}

test runs-2.2 {missing run folder} -body {
    exec tclsh $script [file join $spec no_such_folder] $table {signoff run signoff/gazalf.toml}
} -returnCodes error -match glob -result {bench_seconds: no folder*}

# figures of an offset_dac run, with a measure's own line that must not count
set cases [file join $test_directory cases]

test runs-3.1 {figures by name, in exponent form too} -body {
    gazalf::log_figures [file join $cases offset_dac_run.log] {istep_na dnl_min_lsb settle_error_lsb}
} -result {istep_na 3.40805 dnl_min_lsb -0.403949 settle_error_lsb 5.81805E-05}

test runs-3.2 {a figure the run did not print} -body {
    gazalf::log_figures [file join $cases offset_dac_run.log] {istep_na late}
} -returnCodes error -match glob -result {log_figures: *no figure 'late'}

test runs-3.3 {a garbled figure} -body {
    gazalf::log_figures [file join $cases offset_dac_garbled.log] {istep_na dnl_min_lsb}
} -returnCodes error -match glob -result {log_figures: *'nan' in dnl_min_lsb is not a finite number}

test runs-3.4 {no log} -body {
    gazalf::log_figures [file join $cases no_such.log] {istep_na}
} -returnCodes error -match glob -result {log_figures: no log *}

cleanupTests
