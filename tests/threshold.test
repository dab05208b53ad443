# Comparator threshold search, sample statistics and printed figures

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas

# a comparator with its threshold at the given input
proc decide_above {threshold input} {
    expr {$input > $threshold}
}

test threshold-1.1 {threshold of 1.23 mV in a 40 mV bracket} -body {
    lassign [gazalf::threshold_bisect {decide_above 1.23e-3} -20e-3 20e-3 12] found asked
    list [expr {abs($found - 1.23e-3) < 10e-6}] $asked
} -result {1 14}

test threshold-1.2 {negative threshold} -body {
    lassign [gazalf::threshold_bisect {decide_above -0.61e-3} -20e-3 20e-3 12] found
    expr {abs($found + 0.61e-3) < 10e-6}
} -result 1

test threshold-1.3 {half the steps leave twice the bracket} -body {
    set errors {}
    foreach steps {6 12} {
        lassign [gazalf::threshold_bisect {decide_above 0.0} -20e-3 20e-3 $steps] found
        lappend errors [expr {abs($found) < 40e-3 / 2 ** ($steps + 1) + 1e-12}]
    }
    set errors
} -result {1 1}

test threshold-1.4 {swapped sign of the decision} -body {
    gazalf::threshold_bisect {apply {{input} {expr {$input < 0.5e-3}}}} -20e-3 20e-3 12
} -returnCodes error -result {threshold_bisect: decides 1 at the low end -20e-3}

test threshold-1.5 {threshold outside the bracket} -body {
    gazalf::threshold_bisect {decide_above 25e-3} -20e-3 20e-3 12
} -returnCodes error -result {threshold_bisect: decides 0 at the high end 20e-3}

test threshold-1.6 {a decision that is not 0 or 1} -body {
    gazalf::threshold_bisect {apply {{input} {return 3.3}}} -20e-3 20e-3 12
} -returnCodes error -result {threshold_bisect: decision at -20e-3 is '3.3', not 0 or 1}

test threshold-1.7 {bracket the wrong way round} -body {
    gazalf::threshold_bisect {decide_above 0} 20e-3 -20e-3 12
} -returnCodes error -result {threshold_bisect: low end 20e-3 is not below high end -20e-3}

test mean-sigma-1.1 {known mean and sigma} -body {
    lassign [gazalf::mean_sigma {2 4 4 4 5 5 7 9}] mean sigma
    list $mean [format %.6f $sigma]
} -result {5.0 2.138090}

test mean-sigma-1.2 {sign of the mean kept} -body {
    lindex [gazalf::mean_sigma {-1e-3 -3e-3}] 0
} -result -0.002

test mean-sigma-1.3 {one value has no sigma} -body {
    gazalf::mean_sigma {1.0}
} -returnCodes error -result {mean_sigma: need at least 2 values, got 1}

test mean-sigma-1.4 {garbled value} -body {
    gazalf::mean_sigma {1.0 nan 2.0}
} -returnCodes error -result {mean_sigma: 'nan' in values is not a finite number}

# printed figures, from a log of the comparator's deck
set log [viewFile [file join $test_directory cases comparator_figures.log]]

test printed-1.1 {figures read from a log} -body {
    gazalf::printed_figures $log {delay_ns_pos1500 kick_peak_mv_neg1800 right_pos1800}
} -result {delay_ns_pos1500 2.41481 kick_peak_mv_neg1800 0.620085 right_pos1800 1}

test printed-1.2 {a name that is a prefix of another is read exactly} -body {
    gazalf::printed_figures $log {idle_na}
} -result {idle_na 0.43}

test printed-1.3 {missing figure} -body {
    gazalf::printed_figures $log {delay_ns_neg1500}
} -returnCodes error -result {printed_figures: no figure 'delay_ns_neg1500'}

test printed-1.4 {figure without a number} -body {
    gazalf::printed_figures $log {average_ua_pos1500}
} -returnCodes error -result {printed_figures: no figure 'average_ua_pos1500'}

test printed-1.5 {figure printed twice} -body {
    gazalf::printed_figures $log {right_neg1500}
} -returnCodes error -result {printed_figures: figure 'right_neg1500' printed 2 times}

cleanupTests
