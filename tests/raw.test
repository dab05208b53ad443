# Raw file reader and the RC pole

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas
source [file join $test_directory cases run_deck.tcl]

customMatch relative {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}}

set scratch [makeDirectory raw]
set fc [expr {1.0 / (2.0 * acos(-1) * 1e3 * 1e-9)}]

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc write_bytes {name bytes} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

proc cutoff {path} {
    set ac [gazalf::raw_plot [gazalf::raw_read $path] ac*]
    gazalf::f3db [gazalf::vec $ac frequency] [gazalf::cdb_list [gazalf::vec $ac v(out)]]
}

# RC pole in both formats
test raw-1.0 {ngspice runs the RC deck} -body {
    run_deck rc_pole.cir $scratch
    lsort [glob -tails -directory $scratch *.raw]
} -result {rc_pole_ascii.raw rc_pole_binary.raw}

test raw-1.1 {RC pole from the binary file} -body {
    cutoff [file join $scratch rc_pole_binary.raw]
} -match relative -result [list $fc 0.005]

test raw-1.2 {RC pole from the ascii file} -body {
    cutoff [file join $scratch rc_pole_ascii.raw]
} -match relative -result [list $fc 0.005]

test raw-1.3 {plots and their keys} -body {
    lmap plot [gazalf::raw_read [file join $scratch rc_pole_binary.raw]] {
        list [dict get $plot plotname] [dict get $plot flags] [dict get $plot npoints] \
            [dict get $plot names] [lsort [dict keys $plot]]
    }
} -result {{{AC Analysis} complex 121 {frequency v(in) v(out) i(v1)} {data flags names npoints plotname title}} {{Operating Point} real 1 {v(in) v(out) i(v1)} {data flags names npoints plotname title}}}

test raw-1.4 {binary and ascii agree} -body {
    set binary [gazalf::raw_plot [gazalf::raw_read [file join $scratch rc_pole_binary.raw]] AC*]
    set ascii [gazalf::raw_plot [gazalf::raw_read [file join $scratch rc_pole_ascii.raw]] AC*]
    set largest 0.0
    foreach a [gazalf::vec $binary v(out)] b [gazalf::vec $ascii v(out)] {
        set largest [expr {max($largest, [gazalf::cmag [gazalf::csub $a $b]])}]
    }
    expr {$largest < 1e-12}
} -result 1

test raw-1.5 {frequency is real and other AC vectors are complex} -body {
    set ac [gazalf::raw_plot [gazalf::raw_read [file join $scratch rc_pole_binary.raw]] ac*]
    list [lindex [gazalf::vec $ac frequency] 0] [lindex [gazalf::vec $ac v(in)] 0]
} -result {100.0 {1.0 0.0}}

test raw-1.6 {look-ups ignore case} -body {
    set op [gazalf::raw_plot [gazalf::raw_read [file join $scratch rc_pole_ascii.raw]] *POINT]
    list [dict get $op plotname] [gazalf::vec $op V(OUT)]
} -result {{Operating Point} 1.000000000000000e+00}

test raw-1.7 {raw_plot takes the last match} -body {
    set plots [gazalf::raw_read [file join $scratch rc_pole_binary.raw]]
    set plots [list {*}$plots [dict replace [lindex $plots 0] title second]]
    dict get [gazalf::raw_plot $plots ac*] title
} -result second

test raw-1.8 {no such plot} -body {
    gazalf::raw_plot [gazalf::raw_read [file join $scratch rc_pole_binary.raw]] tran*
} -returnCodes error -match glob -result {raw: no plot matches 'tran\*'*}

test raw-1.9 {no such vector} -body {
    set ac [gazalf::raw_plot [gazalf::raw_read [file join $scratch rc_pole_binary.raw]] ac*]
    gazalf::vec $ac v(missing)
} -returnCodes error -match glob -result {raw: no vector 'v(missing)'*}

# v(in) - v(out) of the RC deck is jwRC / (1 + jwRC): 20 log10(2 pi 100 Hz RC) at 100 Hz
test raw-1.12 {AC run: real frequencies and the plot} -body {
    lassign [gazalf::ac_run [file join $scratch rc_pole_binary.raw]] freqs plot
    list [llength [lindex $freqs 0]] [expr {[lindex $freqs 0] > 0}] [string match -nocase ac* [dict get $plot plotname]]
} -result {1 1 1}

test raw-1.10 {differential gain of an AC plot} -body {
    lassign [gazalf::diff_gain_db [file join $scratch rc_pole_binary.raw] v(in) v(out)] freqs gain
    list [llength $freqs] [lindex $freqs 0] [format %.3f [lindex $gain 0]] [format %.3f [lindex $gain end]]
} -result [list 121 100.0 [format %.3f [expr {20.0 * log10(2.0 * acos(-1) * 100 * 1e3 * 1e-9)}]] -0.000]

test raw-1.11 {differential gain with the nodes swapped is the same} -body {
    set path [file join $scratch rc_pole_binary.raw]
    expr {[lindex [gazalf::diff_gain_db $path v(in) v(out)] 1] eq [lindex [gazalf::diff_gain_db $path v(out) v(in)] 1]}
} -result 1

test raw-1.12 {differential gain of a plot without the default outputs} -body {
    gazalf::diff_gain_db [file join $scratch rc_pole_binary.raw]
} -returnCodes error -match glob -result {raw: no vector 'v(outp)'*}

# Files that must not be read
test raw-2.1 {missing file} -body {
    gazalf::raw_read [file join $scratch none.raw]
} -returnCodes error -match glob -result {raw: no such file*}

test raw-2.2 {truncated binary block} -body {
    set bytes [read_bytes [file join $scratch rc_pole_binary.raw]]
    set end [string first "Title:" $bytes 10]
    set cut [string range $bytes 0 [expr {$end - 101}]]
    gazalf::raw_read [write_bytes truncated.raw $cut]
} -returnCodes error -match glob -result {raw: binary block of plot 1 * is truncated*}

test raw-2.3 {binary file cut in its last plot} -body {
    set bytes [read_bytes [file join $scratch rc_pole_binary.raw]]
    gazalf::raw_read [write_bytes short.raw [string range $bytes 0 end-3]]
} -returnCodes error -match glob -result {raw: binary block of plot 2 * is truncated*}

test raw-2.4 {header lines out of order} -body {
    set bytes [read_bytes [file join $scratch rc_pole_ascii.raw]]
    set bytes [string map {"Plotname: AC Analysis\nFlags: complex" "Flags: complex\nPlotname: AC Analysis"} $bytes]
    gazalf::raw_read [write_bytes order.raw $bytes]
} -returnCodes error -match glob -result {raw: header line 'Flags' * out of order*}

test raw-2.5 {unknown header line} -body {
    set bytes [read_bytes [file join $scratch rc_pole_binary.raw]]
    set bytes [string map {"Flags: complex" "Mode: complex"} $bytes]
    gazalf::raw_read [write_bytes unknown.raw $bytes]
} -returnCodes error -match glob -result {raw: unknown header line 'Mode: complex'*}

test raw-2.6 {point count larger than the ascii data} -body {
    set bytes [read_bytes [file join $scratch rc_pole_ascii.raw]]
    set bytes [string map {"No. Points: 121" "No. Points: 122"} $bytes]
    gazalf::raw_read [write_bytes count.raw $bytes]
} -returnCodes error -match glob -result {raw: * ascii fields, but 122 points *}

test raw-2.7 {point count smaller than the binary data} -body {
    set bytes [read_bytes [file join $scratch rc_pole_binary.raw]]
    set bytes [string map {"No. Points: 121" "No. Points: 120"} $bytes]
    gazalf::raw_read [write_bytes fewer.raw $bytes]
} -returnCodes error -match glob -result {raw: plot 1 * header counts do not match*}

test raw-2.8 {variable count larger than the list} -body {
    set bytes [read_bytes [file join $scratch rc_pole_ascii.raw]]
    set bytes [string map {"No. Variables: 4" "No. Variables: 5"} $bytes]
    gazalf::raw_read [write_bytes variables.raw $bytes]
} -returnCodes error -match glob -result {raw: bad variable line*}

test raw-2.9 {non-numeric ascii value} -body {
    set bytes [read_bytes [file join $scratch rc_pole_ascii.raw]]
    set at [string first "\n 5\t" $bytes]
    set bytes [string replace $bytes [expr {$at + 4}] [expr {$at + 24}] "1.0x0000000000000e+03"]
    gazalf::raw_read [write_bytes text.raw $bytes]
} -returnCodes error -match glob -result {raw: non-numeric complex value '1.0x0000000000000e+03,*' at point 5 *}

test raw-2.10 {empty file} -body {
    gazalf::raw_read [write_bytes empty.raw ""]
} -returnCodes error -match glob -result {raw: * holds no plot}

test raw-2.11 {not a raw file} -body {
    gazalf::raw_read [file join $test_directory cases rc_pole.cir]
} -returnCodes error -match glob -result {raw: *}

cleanupTests
