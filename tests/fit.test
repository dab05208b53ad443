# Block-run readings of the model: pole, admittance and tune PMOS fit

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas

set pi [expr {acos(-1)}]

# 20 points a decade from 1 kHz to 10 GHz
set freqs {}
for {set k 0} {$k <= 140} {incr k} {lappend freqs [expr {1e3 * 10 ** ($k / 20.0)}]}

# within 1% of the expected value
proc near {value expected} {
    expr {abs($value / $expected - 1.0) < 0.01}
}

# gain / (1 + j f / pole)
proc one_pole {freqs gain pole} {
    lmap f $freqs {gazalf::cdiv [list $gain 0.0] [list 1.0 [expr {$f / $pole}]]}
}

test pole-1.1 {pole of a one-pole response} -body {
    near [gazalf::pole_hz $freqs [one_pole $freqs 0.02 1.67e8]] 1.67e8
} -result 1

test pole-1.2 {an inverted response has the same pole} -body {
    near [gazalf::pole_hz $freqs [one_pole $freqs -0.02 3e6]] 3e6
} -result 1

test pole-1.3 {two equal poles lag 45 deg at 0.414 of the pole} -body {
    set response [lmap z [one_pole $freqs 1.0 1e6] {gazalf::cmul $z $z}]
    near [gazalf::pole_hz $freqs $response] 0.4142e6
} -result 1

test pole-2.1 {a response that never lags 45 deg fails} -body {
    gazalf::pole_hz $freqs [one_pole $freqs 1.0 1e12]
} -returnCodes error -match glob -result {*never*}

test pole-2.2 {unequal lists fail} -body {
    gazalf::pole_hz [lrange $freqs 1 end] [one_pole $freqs 1.0 1e6]
} -returnCodes error -match glob -result {*unequal length*}

test pole-2.3 {a garbled response fails} -body {
    gazalf::pole_hz {1e3 1e4} {{1 0} {x 0}}
} -returnCodes error -match glob -result *

# G + j 2 pi f C
proc admittance {freqs g c} {
    lmap f $freqs {list $g [expr {2 * $::pi * $f * $c}]}
}

test admittance-1.1 {conductance and capacitance} -body {
    lassign [gazalf::admittance_gc $freqs [admittance $freqs 2.9e-6 7e-13] 1e6] g c
    list [format %.3g $g] [format %.3g $c]
} -result {2.9e-06 7e-13}

test admittance-1.2 {the capacitance keeps its sign} -body {
    lassign [gazalf::admittance_gc $freqs [admittance $freqs 1e-3 -3e-12] 1e6] g c
    format %.3g $c
} -result -3e-12

test admittance-2.1 {a frequency outside the data fails} -body {
    gazalf::admittance_gc $freqs [admittance $freqs 1e-3 1e-12] 1e11
} -returnCodes error -match glob -result {*outside the data*}

test admittance-2.2 {unequal lists fail} -body {
    gazalf::admittance_gc [lrange $freqs 2 end] [admittance $freqs 1e-3 1e-12] 1e6
} -returnCodes error -match glob -result {*unequal length*}

# conductance of the turn-on law at 27 C
set vtherm 0.025852
proc turn_on {volts kp vt n} {
    lmap v $volts {gazalf::TurnOn $v $kp $vt $n $::vtherm}
}
set volts {}
for {set k 0} {$k <= 56} {incr k} {lappend volts [expr {0.70 + 0.01 * $k}]}

test turn-on-1.1 {recovers kp, vt and n} -body {
    set fit [gazalf::fit_turn_on $volts [turn_on $volts 9.4e-4 0.661 1.13] $vtherm]
    list [format %.3g [dict get $fit kp]] [format %.3f [dict get $fit vt]] \
        [format %.2f [dict get $fit n]] [expr {[dict get $fit error] < 1e-3}]
} -result {0.00094 0.661 1.13 1}

test turn-on-1.2 {twice the conductance is twice kp, same vt} -body {
    set fit [gazalf::fit_turn_on $volts [turn_on $volts 1.88e-3 0.661 1.13] $vtherm]
    list [format %.3g [dict get $fit kp]] [format %.3f [dict get $fit vt]]
} -result {0.00188 0.661}

test turn-on-1.3 {a higher threshold is found as such} -body {
    set fit [gazalf::fit_turn_on $volts [turn_on $volts 9.4e-4 0.75 1.3] $vtherm]
    list [format %.3f [dict get $fit vt]] [format %.2f [dict get $fit n]]
} -result {0.750 1.30}

test turn-on-1.4 {the error is the largest relative miss} -body {
    set conductances [turn_on $volts 9.4e-4 0.661 1.13]
    lset conductances 20 [expr {[lindex $conductances 20] * 1.05}]
    set fit [gazalf::fit_turn_on $volts $conductances $vtherm]
    expr {[dict get $fit error] > 0.03 && [dict get $fit error] < 0.06}
} -result 1

test turn-on-2.1 {a conductance that is not positive fails} -body {
    gazalf::fit_turn_on {0.7 0.8 0.9 1.0} {1e-4 2e-4 0 4e-4} $vtherm
} -returnCodes error -match glob -result {*not positive*}

test turn-on-2.2 {too few points fail} -body {
    gazalf::fit_turn_on {0.7 0.8 0.9} {1e-4 2e-4 3e-4} $vtherm
} -returnCodes error -match glob -result {*at least 4*}

test turn-on-2.3 {a garbled value fails} -body {
    gazalf::fit_turn_on {0.7 0.8 0.9 1.0} {1e-4 2e-4 nan 4e-4} $vtherm
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
