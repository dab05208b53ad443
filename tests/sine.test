# Sine fit at a known frequency

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas

customMatch absolute {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1)}]

# Samples of dc + sum of amplitude sin(2 pi h f t + phase), from triples
# {h amplitude phase}, at count instants one period of rate apart from start
proc sampled {frequency rate count start dc terms} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k / double($rate)}]
        set value $dc
        foreach {h amplitude phase} $terms {
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $h * $frequency * $t + $phase)}]
        }
        lappend times $t
        lappend values $value
    }
    list $times $values
}

# 25 periods in 256 samples at 1 MS/s, the sampling bench's 500 kHz record
set frequency [expr {25 * 1e6 / 256}]
set terms {1 0.8 0.7 2 0.004 -1.2 3 0.0008 2.0 5 0.0002 0.3}

test sine-1.1 {amplitude, phase and dc of the fundamental} -body {
    lassign [sampled $frequency 1e6 256 30.5e-6 1.65 $terms] times values
    set fit [gazalf::sine_fit $times $values $frequency]
    list [format %.9f [lindex [dict get $fit amplitudes] 0]] [format %.9f [lindex [dict get $fit phases] 0]] \
        [format %.9f [dict get $fit dc]]
} -result {0.800000000 0.700000000 1.650000000}

test sine-1.2 {a negative phase keeps its sign} -body {
    lassign [sampled $frequency 1e6 256 30.5e-6 0.0 {1 0.8 -0.7}] times values
    format %.6f [lindex [dict get [gazalf::sine_fit $times $values $frequency] phases] 0]
} -result -0.700000

test sine-1.3 {an inverted record is half a turn away} -body {
    lassign [sampled $frequency 1e6 256 0.0 0.0 {1 -0.8 0.7}] times values
    set fit [gazalf::sine_fit $times $values $frequency]
    list [format %.6f [lindex [dict get $fit amplitudes] 0]] \
        [format %.6f [expr {[lindex [dict get $fit phases] 0] - 0.7 + $pi}]]
} -result {0.800000 0.000000}

test sine-1.4 {harmonics and their THD} -body {
    lassign [sampled $frequency 1e6 256 30.5e-6 1.65 $terms] times values
    set fit [gazalf::sine_fit $times $values $frequency]
    list {*}[lmap a [dict get $fit amplitudes] {format %.7f $a}] [format %.4f [dict get $fit thd_db]]
} -result [list 0.8000000 0.0040000 0.0008000 0.0000000 0.0002000 \
    [format %.4f [expr {10 * log10(0.004 ** 2 + 0.0008 ** 2 + 0.0002 ** 2) - 20 * log10(0.8)}]]]

test sine-1.5 {harmonics aliased past half the rate are found} -body {
    lassign [sampled 97.65625e3 1e6 256 0.0 0.0 {1 1.0 0.0 7 0.01 0.4}] times values
    set fit [gazalf::sine_fit $times $values 97.65625e3 -harmonics 7]
    list [format %.6f [lindex [dict get $fit amplitudes] 6]] [format %.6f [lindex [dict get $fit phases] 6]]
} -result {0.010000 0.400000}

test sine-1.6 {the residual is what the fit leaves} -body {
    lassign [sampled $frequency 1e6 256 0.0 0.0 {1 0.8 0.0}] times values
    set k 0
    set values [lmap v $values {expr {$v + (([incr k] % 2) ? 1e-3 : -1e-3)}}]
    dict get [gazalf::sine_fit $times $values $frequency] residual_rms
} -match absolute -result {1e-3 1e-9}

test sine-1.7 {uneven sample times} -body {
    expr {srand(7)}
    set times [lsort -real [lmap k [lrepeat 400 0] {expr {rand() * 1e-3}}]]
    set values [lmap t $times {expr {0.3 + 0.5 * sin(2 * $pi * 3e3 * $t - 1.0) + 0.01 * sin(6 * $pi * 3e3 * $t)}}]
    set fit [gazalf::sine_fit $times $values 3e3 -harmonics 3]
    list [format %.6f [lindex [dict get $fit amplitudes] 0]] [format %.6f [lindex [dict get $fit phases] 0]] \
        [format %.6f [lindex [dict get $fit amplitudes] 2]]
} -result {0.500000 -1.000000 0.010000}

test sine-1.8 {the fitted waveform at another time} -body {
    lassign [sampled $frequency 1e6 256 0.0 0.2 $terms] times values
    set fit [gazalf::sine_fit $times $values $frequency]
    set t 1.2345e-6
    set expected 0.2
    foreach {h amplitude phase} $terms {
        set expected [expr {$expected + $amplitude * sin(2 * $pi * $h * $frequency * $t + $phase)}]
    }
    expr {abs([gazalf::sine_value $fit $t] - $expected) < 1e-9}
} -result 1

test sine-2.1 {too few samples fail} -body {
    lassign [sampled $frequency 1e6 11 0.0 0.0 {1 0.8 0.0}] times values
    gazalf::sine_fit $times $values $frequency
} -returnCodes error -match glob -result {sine_fit: 11 samples for 11 unknowns*}

test sine-2.2 {a garbled value fails} -body {
    lassign [sampled $frequency 1e6 64 0.0 0.0 {1 0.8 0.0}] times values
    lset values 10 abc
    gazalf::sine_fit $times $values $frequency
} -returnCodes error -match glob -result {*'abc' in the values is not a finite number}

test sine-2.3 {unequal lists fail} -body {
    lassign [sampled $frequency 1e6 64 0.0 0.0 {1 0.8 0.0}] times values
    gazalf::sine_fit [lrange $times 1 end] $values $frequency
} -returnCodes error -match glob -result {*unequal length*}

test sine-2.4 {a harmonic on the fundamental's alias fails} -body {
    # three samples a period put the 2nd harmonic on the fundamental's alias
    set third [expr {1e6 / 3.0}]
    lassign [sampled $third 1e6 64 0.0 0.0 {1 0.8 0.0}] times values
    gazalf::sine_fit $times $values $third -harmonics 2
} -returnCodes error -match glob -result {*harmonic 2 cannot be told*}

test sine-2.5 {a record without the tone fails} -body {
    lassign [sampled $frequency 1e6 64 0.0 1.0 {}] times values
    gazalf::sine_fit $times $values $frequency
} -returnCodes error -match glob -result {*no fundamental*}

test sine-2.6 {a frequency that is not positive fails} -body {
    lassign [sampled $frequency 1e6 64 0.0 0.0 {1 0.8 0.0}] times values
    gazalf::sine_fit $times $values -1e3
} -returnCodes error -match glob -result {*must be positive*}

cleanupTests
