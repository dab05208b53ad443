# Trim search, extremes, input amplitude and figures

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas

customMatch relative {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}}

# Extremes
test worst-1.1 {minimum first} -body {
    gazalf::worst {-3.5 2 7 1} min
} -result {-3.5 0}

test worst-1.2 {minimum last} -body {
    gazalf::worst {2 7 1 -3.5} min
} -result {-3.5 3}

test worst-1.3 {maximum first} -body {
    gazalf::worst {7 2 1 -3.5} max
} -result {7 0}

test worst-1.4 {maximum last} -body {
    gazalf::worst {2 1 -3.5 7} max
} -result {7 3}

test worst-1.5 {tie keeps the first index} -body {
    list [gazalf::worst {4 1 9 1} min] [gazalf::worst {9 1 9} max]
} -result {{1 1} {9 0}}

test worst-1.6 {empty list} -body {
    gazalf::worst {} max
} -returnCodes error -result {worst: no values}

test worst-1.7 {unknown mode} -body {
    gazalf::worst {1 2} largest
} -returnCodes error -match glob -result {worst: mode must be min or max*}

test worst-1.8 {non-numeric value} -body {
    gazalf::worst {1 x 2} min
} -returnCodes error -match glob -result {worst: 'x' in values is not a finite number}

# Trim search
set codes {0 1 2 3 4 5 6 7}
set cutoffs {420e3 445e3 470e3 492e3 515e3 540e3 566e3 590e3}

test trim-1.1 {nearest cutoff lies below the target} -body {
    gazalf::trim_pick $codes $cutoffs 500e3
} -result 3

test trim-1.2 {nearest cutoff lies above the target} -body {
    gazalf::trim_pick $codes $cutoffs 510e3
} -result 4

test trim-1.3 {tie goes to the lower code} -body {
    gazalf::trim_pick $codes $cutoffs 481e3
} -result 2

test trim-1.4 {tie goes to the lower code in any order} -body {
    gazalf::trim_pick [lreverse $codes] [lreverse $cutoffs] 481e3
} -result 2

test trim-1.5 {falling cutoffs against code} -body {
    gazalf::trim_pick {0 1 2 3} {130e3 110e3 100.4e3 92e3} 100e3
} -result 2

test trim-1.6 {target beyond every code} -body {
    list [gazalf::trim_pick $codes $cutoffs 1e6] [gazalf::trim_pick $codes $cutoffs 1e3]
} -result {7 0}

test trim-1.7 {no codes} -body {
    gazalf::trim_pick {} {} 500e3
} -returnCodes error -result {trim_pick: no codes}

test trim-1.8 {unequal lists} -body {
    gazalf::trim_pick {0 1 2} {1e5 2e5} 1.5e5
} -returnCodes error -match glob -result {trim_pick: lists of unequal length*}

# Steps between codes
test steps-1.1 {rising and falling steps} -body {
    lmap step [gazalf::steps_pct {100 110 121 60.5}] {format %.6f $step}
} -result {10.000000 10.000000 -50.000000}

test steps-1.2 {one cutoff has no step} -body {
    gazalf::steps_pct {100}
} -returnCodes error -match glob -result {steps_pct: need at least 2*}

test steps-1.3 {zero cutoff} -body {
    gazalf::steps_pct {100 0 50}
} -returnCodes error -match glob -result {steps_pct: a cutoff of zero*}

# Input amplitude for the THD bench
test amplitude-1.1 {9 dB gain and 1.6 Vpp out} -body {
    gazalf::thd_input_amp 9 1.6
} -match relative -result {0.283850 1e-5}

test amplitude-1.2 {unity gain} -body {
    gazalf::thd_input_amp 0 2.0
} -result 1.0

test amplitude-1.3 {no swing} -body {
    gazalf::thd_input_amp 9 0
} -returnCodes error -match glob -result {thd_input_amp: *}

# Printed figures
test figure-1.1 {default format} -body {
    gazalf::figure fc_err_pct 1.23456789
} -output "fc_err_pct = 1.23457\n"

test figure-1.2 {own format} -body {
    gazalf::figure thd_db -71.23456 %.2f
} -output "thd_db = -71.23\n"

test figure-1.3 {not a number} -body {
    gazalf::figure pm_dm_deg {}
} -returnCodes error -match glob -result {figure: pm_dm_deg has no finite value*}

test figure-1.4 {infinite and NaN} -body {
    list [catch {gazalf::figure gain_db Inf}] [catch {gazalf::figure gain_db -Inf}] \
        [catch {gazalf::figure gain_db NaN}]
} -output {} -result {1 1 1}

test figure-1.5 {name with a space} -body {
    gazalf::figure "gain db" 1.0
} -returnCodes error -match glob -result {figure: name *}

cleanupTests
