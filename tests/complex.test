# Complex helpers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas

customMatch complex {apply {{expected actual} {
    expr {[gazalf::cmag [gazalf::csub $actual $expected]] < 1e-12}
}}}

test complex-1.1 {magnitude, phase and level} -body {
    list [gazalf::cmag {3 4}] [gazalf::cphase_deg {0 -2}] [gazalf::cdb {0 10}]
} -result {5.0 -90.0 20.0}

test complex-1.2 {phase in the left half plane} -body {
    list [gazalf::cphase_deg {-1 1}] [gazalf::cphase_deg {-1 -1}]
} -result {135.0 -135.0}

test complex-1.3 {division} -body {
    gazalf::cdiv {1 1} {1 -1}
} -match complex -result {0 1}

test complex-1.4 {subtraction is not reversed} -body {
    gazalf::csub {5 2} {1 3}
} -result {4 -1}

test complex-1.5 {real numbers are complex with no imaginary part} -body {
    list [gazalf::cmag -2] [gazalf::cphase_deg -2] [gazalf::cmul 2 {1 3}]
} -result {2.0 180.0 {2.0 6.0}}

test complex-1.6 {list versions} -body {
    list [gazalf::cmag_list {{3 4} {0 1}}] [gazalf::cdiv_list {{2 0} {0 4}} {{1 0} {0 2}}]
} -result {{5.0 1.0} {{2.0 0.0} {2.0 0.0}}}

test complex-1.7 {division by zero} -body {
    gazalf::cdiv {1 0} {0 0}
} -returnCodes error -result {cdiv: division by zero}

test complex-1.8 {level of zero} -body {
    gazalf::cdb {0 0}
} -returnCodes error -match glob -result {cdb: *}

test complex-1.9 {not a complex number} -body {
    gazalf::cmag {1 2 3}
} -returnCodes error -match glob -result {cmag: '1 2 3' is not a complex number*}

test complex-1.10 {unwrapping keeps the first point} -body {
    gazalf::unwrap_deg {-10 -100 -170 170 100 10 -80}
} -result {-10.0 -100.0 -170.0 -190.0 -260.0 -350.0 -440.0}

cleanupTests
