# Tian probe and phase margin on known loops

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas
source [file join $test_directory cases run_deck.tcl]

customMatch absolute {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}
customMatch relative {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}}

# Unity-gain frequency and phase margin of a0 / ((1 + s/p1) (1 + s/p2)),
# from the quadratic in f^2 that |T| = 1 gives
proc two_pole {a0 f1 f2} {
    set a [expr {$f1 * $f1}]
    set b [expr {$f2 * $f2}]
    set square [expr {(-($a + $b) + sqrt(($a + $b) ** 2 - 4.0 * $a * $b * (1.0 - $a0 * $a0))) / 2.0}]
    set unity [expr {sqrt($square)}]
    set margin [expr {180.0 - (atan($unity / $f1) + atan($unity / $f2)) * 180.0 / acos(-1)}]
    list $unity $margin
}

# The decks place both poles at 1 kHz and 1 MHz
lassign [two_pole 1000 1e3 1e6] unity_1000 margin_1000
lassign [two_pole 250 1e3 1e6] unity_250 margin_250

proc single_ended_loop {name {edits {}} {node out}} {
    set directory [makeDirectory $name]
    run_deck known_loop.cir $directory $edits
    lassign [gazalf::raw_read [file join $directory known_loop.raw]] voltage current
    set T [gazalf::tian_loop_gain \
        [gazalf::vec $voltage i(vx)] [gazalf::vec $voltage v($node)] \
        [gazalf::vec $current i(vx)] [gazalf::vec $current v($node)]]
    list [gazalf::vec $voltage frequency] $T
}

# One run serves every differential case
proc differential_loop {} {
    if {[info exists ::differential]} {
        return $::differential
    }
    set directory [makeDirectory loop_differential]
    run_deck known_loop_dm.cir $directory
    set plots [gazalf::raw_read [file join $directory known_loop_dm.raw]]
    dict set loops freqs [gazalf::vec [lindex $plots 0] frequency]
    foreach mode {dm cm} first {0 2} {
        set arguments {}
        foreach plot [lrange $plots $first $first+1] {
            foreach name {i(vxp) i(vxn) v(outp) v(outn)} {
                lappend arguments [gazalf::vec $plot $name]
            }
        }
        dict set loops $mode [gazalf::tian_loop_gain_$mode {*}$arguments]
    }
    set ::differential $loops
}

# Single-ended loop
test loop-1.1 {low-frequency loop gain is +1000} -body {
    lassign [single_ended_loop loop_gain] freqs T
    lassign [lindex $T 0] re im
    list [expr {abs($re / 1000.0 - 1) < 1e-3}] [expr {abs($im) < 2.0}]
} -result {1 1}

test loop-1.2 {phase margin of the known loop} -body {
    lassign [single_ended_loop loop_margin] freqs T
    dict get [gazalf::phase_margin $freqs $T] pm_deg
} -match absolute -result [list $margin_1000 1.0]

test loop-1.3 {unity-gain frequency of the known loop} -body {
    lassign [single_ended_loop loop_unity] freqs T
    dict get [gazalf::phase_margin $freqs $T] fu
} -match relative -result [list $unity_1000 0.01]

test loop-1.4 {probe turned round gives the same margin} -body {
    lassign [single_ended_loop loop_reversed {"vx out inp" "vx inp out" "ix 0 out" "ix 0 inp"} inp] freqs T
    dict get [gazalf::phase_margin $freqs $T] pm_deg
} -match absolute -result [list $margin_1000 1.0]

test loop-1.5 {loop with its sign swapped} -body {
    lassign [single_ended_loop loop_swapped {"loop_sign=1" "loop_sign=-1"}] freqs T
    gazalf::phase_margin $freqs $T
} -returnCodes error -match glob -result {*sign*}

test loop-1.6 {current injected on the wrong side} -body {
    lassign [single_ended_loop loop_wrong_side {"ix 0 out" "ix 0 inp"}] freqs T
    gazalf::phase_margin $freqs $T
} -returnCodes error -match glob -result {*sign*}

# Fully differential loop
test loop-2.1 {differential and common-mode loop gains at low frequency} -body {
    set loops [differential_loop]
    list [expr {abs([gazalf::cre [lindex [dict get $loops dm] 0]] / 1000.0 - 1) < 1e-3}] \
        [expr {abs([gazalf::cre [lindex [dict get $loops cm] 0]] / 250.0 - 1) < 1e-3}]
} -result {1 1}

test loop-2.2 {differential phase margin} -body {
    set loops [differential_loop]
    dict get [gazalf::phase_margin [dict get $loops freqs] [dict get $loops dm]] pm_deg
} -match absolute -result [list $margin_1000 1.0]

test loop-2.3 {common-mode phase margin} -body {
    set loops [differential_loop]
    dict get [gazalf::phase_margin [dict get $loops freqs] [dict get $loops cm]] pm_deg
} -match absolute -result [list $margin_250 1.0]

# Phase margin on analytic loops
proc analytic_loop {a0 f1 f2} {
    set freqs {}
    for {set k 0} {$k <= 160} {incr k} {
        lappend freqs [expr {pow(10.0, $k / 20.0)}]
    }
    set T [lmap f $freqs {
        gazalf::cdiv $a0 [gazalf::cmul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]
    }]
    list $freqs $T
}

test margin-1.1 {two-pole loop} -body {
    lassign [analytic_loop 1000 1e3 1e6] freqs T
    dict get [gazalf::phase_margin $freqs $T] pm_deg
} -match absolute -result [list $margin_1000 0.1]

test margin-1.2 {phase is unwrapped past -180 deg} -body {
    lassign [analytic_loop 1e5 10 1e3] freqs T
    set T [lmap f $freqs z $T {gazalf::cdiv $z [gazalf::cmul [list 1.0 [expr {$f / 3e3}]] [list 1.0 [expr {$f / 3e3}]]]}]
    expr {[dict get [gazalf::phase_margin $freqs $T] pm_deg] < -30}
} -result 1

test margin-1.3 {|T| never reaches 1} -body {
    lassign [analytic_loop 0.5 1e3 1e6] freqs T
    gazalf::phase_margin $freqs $T
} -returnCodes error -match glob -result {phase_margin: |T| never falls through 1*}

test margin-1.4 {|T| never falls to 1} -body {
    lassign [analytic_loop 1e12 1e3 1e6] freqs T
    gazalf::phase_margin $freqs $T
} -returnCodes error -match glob -result {phase_margin: |T| never falls through 1*}

test margin-1.5 {inverted analytic loop} -body {
    lassign [analytic_loop -1000 1e3 1e6] freqs T
    gazalf::phase_margin $freqs $T
} -returnCodes error -match glob -result {phase_margin: loop sign*}

# Inverting amplifier loop gain from closed-loop node voltages
proc closed_loop {gain beta} {
    set vin 1.0
    set vout [expr {$gain * (1.0 - $beta) * $vin / (1.0 + $gain * $beta)}]
    list $vin [expr {$vout / $gain}] $vout
}

proc amplifier_deck {name {edits {}}} {
    set directory [makeDirectory $name]
    run_deck inverting_amp.cir $directory $edits
    lassign [gazalf::ac_run [file join $directory inverting_amp.raw]] - plot
    lmap {p n} {v(ip) v(in) v(sp) v(sn) v(outp) v(outn)} {
        gazalf::cre [gazalf::csub [lindex [gazalf::vec $plot $p] 0] [lindex [gazalf::vec $plot $n] 0]]
    }
}

test inverting-1.1 {unity setting, OTA gain 100} -body {
    gazalf::inverting_loop_gain {*}[closed_loop 100 0.5]
} -match relative -result {50 1e-9}

test inverting-1.2 {highest setting, OTA gain 300} -body {
    gazalf::inverting_loop_gain {*}[closed_loop 300 [expr {40.0 / 488.9}]]
} -match relative -result {24.5449 1e-4}

test inverting-1.3 {ngspice amplifier, Rf = 4 Rin} -body {
    gazalf::inverting_loop_gain {*}[amplifier_deck inverting_deck]
} -match relative -result {60 1e-6}

test inverting-1.4 {twice the OTA gain doubles the loop gain} -body {
    gazalf::inverting_loop_gain {*}[amplifier_deck inverting_deck_double {gain=300 gain=600}]
} -match relative -result {120 1e-6}

test inverting-1.5 {OTA inputs crossed} -body {
    gazalf::inverting_loop_gain {*}[closed_loop -100 0.5]
} -returnCodes error -match glob -result {*not negative feedback*}

test inverting-1.6 {summing nodes swapped} -body {
    lassign [closed_loop 100 0.5] vin vsum vout
    gazalf::inverting_loop_gain $vin [expr {-$vsum}] $vout
} -returnCodes error -match glob -result {inverting_loop_gain:*}

test inverting-1.7 {garbled voltage} -body {
    gazalf::inverting_loop_gain 1.0 nan 0.98
} -returnCodes error -match glob -result {*not a finite number*}

test inverting-1.8 {no error voltage} -body {
    gazalf::inverting_loop_gain 1.0 0 1.0
} -returnCodes error -match glob -result {*no finite feedback factor*}

cleanupTests
