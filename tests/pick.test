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

# Bisection against the full search
set rising {395e3 408e3 421e3 434e3 447e3 460e3 473e3 487e3 501e3 518e3 535e3 553e3 572e3 591e3 611e3 631e3}
proc cutoff_of {list code} { lindex $list $code }
set all_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test bisect-1.1 {same code as the full search, over a range of targets} -body {
    set differ {}
    foreach target {300e3 395e3 401e3 402e3 500e3 501e3 509e3 510e3 600e3 631e3 700e3} {
        set full [gazalf::trim_pick $all_codes $rising $target]
        lassign [gazalf::trim_bisect [list cutoff_of $rising] $all_codes $target] fast -
        if {$full != $fast} {lappend differ "$target: $full $fast"}
    }
    set differ
} -result {}

test bisect-1.2 {nearest below and above the target, both orders} -body {
    list [lindex [gazalf::trim_bisect [list cutoff_of $rising] $all_codes 503e3] 0] \
        [lindex [gazalf::trim_bisect [list cutoff_of $rising] $all_codes 516e3] 0]
} -result {8 9}

test bisect-1.3 {asks for at most six codes} -body {
    lindex [gazalf::trim_bisect [list cutoff_of $rising] $all_codes 500e3] 1
} -match regexp -result {^[2-6]$}

test bisect-1.4 {a tie goes to the lower code} -body {
    lindex [gazalf::trim_bisect [list cutoff_of {100 200 300}] {0 1 2} 250] 0
} -result 1

test bisect-2.1 {a cutoff that is no number fails} -body {
    gazalf::trim_bisect [list cutoff_of {100 nan 300}] {0 1 2} 150
} -returnCodes error -match glob -result {*not a finite number*}

test bisect-2.2 {no codes fail} -body {
    gazalf::trim_bisect [list cutoff_of {}] {} 150
} -returnCodes error -match glob -result {*no codes*}

cleanupTests
