# Interpolation, cutoff, THD and integrated noise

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
customMatch absolute {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1)}]

# Log grid with a given number of points per decade
proc log_grid {start stop per_decade} {
    set count [expr {round(log10($stop / double($start)) * $per_decade)}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$start * pow(10.0, $k / double($per_decade))}]
    }
    return $grid
}

# Sine record with harmonics (h amplitude ...) on a jittered time grid. The
# seed is fixed, so every run sees the same grid.
proc sine_record {f0 periods per_period dc harmonics {jitter 0.3}} {
    expr {srand(12345)}
    set step [expr {1.0 / ($f0 * $per_period)}]
    set count [expr {$periods * $per_period}]
    set times {}
    set values {}
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        if {$k > 0 && $k < $count} {
            set t [expr {$t + $jitter * $step * (rand() - 0.5)}]
        }
        set value $dc
        foreach {h amplitude} $harmonics {
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $h * $f0 * $t + 0.3 * $h)}]
        }
        lappend times $t
        lappend values $value
    }
    list $times $values
}

# Interpolation and crossings
test interp-1.1 {linear} -body {
    gazalf::interp {0 1 2} {0 10 30} 1.5
} -result 20.0

test interp-1.2 {log x} -body {
    gazalf::interp {10 1000} {0 2} 100 -logx
} -match absolute -result {1.0 1e-12}

test interp-1.3 {end points are inside} -body {
    list [gazalf::interp {1 2 3} {5 6 7} 1] [gazalf::interp {1 2 3} {5 6 7} 3]
} -result {5.0 7.0}

test interp-1.4 {below the data} -body {
    gazalf::interp {1 2 3} {5 6 7} 0.5
} -returnCodes error -match glob -result {interp: 0.5 is outside the data*}

test interp-1.5 {above the data} -body {
    gazalf::interp {1 2 3} {5 6 7} 3.5
} -returnCodes error -match glob -result {interp: 3.5 is outside the data*}

test interp-1.6 {unequal lists} -body {
    gazalf::interp {1 2 3} {5 6} 2
} -returnCodes error -match glob -result {interp: lists of unequal length*}

test interp-1.7 {decreasing x} -body {
    gazalf::interp {1 3 2} {5 6 7} 2
} -returnCodes error -match glob -result {interp: the x list must not decrease*}

test cross-1.1 {first rising and first falling edge} -body {
    set xs {0 1 2 3 4}
    set ys {0 2 0 2 0}
    list [gazalf::cross $xs $ys 1 -rise] [gazalf::cross $xs $ys 1 -fall]
} -result {0.5 1.5}

test cross-1.2 {no crossing} -body {
    gazalf::cross {0 1 2} {0 0.5 0.9} 1 -rise
} -returnCodes error -match glob -result {cross: the data never rises through 1}

# Cutoff
test f3db-1.1 {first-order pole at 1 kHz} -body {
    set freqs [log_grid 10 1e6 20]
    set gain [lmap f $freqs {expr {6.0 - 10.0 * log10(1.0 + ($f / 1e3) ** 2)}}]
    gazalf::f3db $freqs $gain
} -match relative -result {1e3 0.005}

test f3db-1.2 {second-order Butterworth at 100 kHz} -body {
    set freqs [log_grid 10 1e7 20]
    set gain [lmap f $freqs {expr {-10.0 * log10(1.0 + ($f / 1e5) ** 4)}}]
    gazalf::f3db $freqs $gain
} -match relative -result {1e5 0.005}

test f3db-1.3 {a rising gain never falls} -body {
    set freqs [log_grid 10 1e6 20]
    set gain [lmap f $freqs {expr {10.0 * log10(1.0 + ($f / 1e3) ** 2)}}]
    gazalf::f3db $freqs $gain
} -returnCodes error -match glob -result {f3db: the gain never falls 3.0103 dB*}

test f3db-1.4 {sweep that stops before the cutoff} -body {
    set freqs [log_grid 10 500 20]
    set gain [lmap f $freqs {expr {-10.0 * log10(1.0 + ($f / 1e3) ** 2)}}]
    gazalf::f3db $freqs $gain
} -returnCodes error -match glob -result {f3db: *}

# THD
test thd-1.1 {1% third harmonic is -40 dBc} -body {
    lassign [sine_record 1e3 10 500 0.0 {1 1.0 3 0.01}] times values
    dict get [gazalf::thd $times $values 1e3] thd_db
} -match absolute -result {-40.0 0.1}

test thd-1.2 {second and third harmonics add in power} -body {
    lassign [sine_record 1e3 10 500 0.0 {1 0.5 2 0.01 3 0.005}] times values
    dict get [gazalf::thd $times $values 1e3] thd_db
} -match absolute -result [list [expr {20.0 * log10(hypot(0.02, 0.01))}] 0.1]

test thd-1.3 {fundamental peak and dc} -body {
    lassign [sine_record 1e3 10 500 0.25 {1 0.8 3 0.008}] times values
    set result [gazalf::thd $times $values 1e3]
    list [expr {abs([dict get $result fund_peak] - 0.8) < 1e-4}] \
        [expr {abs([dict get $result dc] - 0.25) < 1e-5}]
} -result {1 1}

test thd-1.4 {pure sine is below -100 dBc} -body {
    lassign [sine_record 20e3 8 2000 1.65 {1 0.8}] times values
    expr {[dict get [gazalf::thd $times $values 20e3] thd_db] < -100}
} -result 1

test thd-1.5 {harmonics above -harmonics are left out} -body {
    lassign [sine_record 1e3 10 500 0.0 {1 1.0 5 0.01}] times values
    list [expr {[dict get [gazalf::thd $times $values 1e3 -harmonics 4] thd_db] < -80}] \
        [expr {abs([dict get [gazalf::thd $times $values 1e3 -harmonics 5] thd_db] + 40) < 0.1}]
} -result {1 1}

test thd-1.6 {only the last periods are used} -body {
    lassign [sine_record 1e3 10 500 0.0 {1 1.0 3 0.01}] times values
    set distorted [lmap t $times v $values {
        expr {$t < 5.9e-3 ? 2.0 * $v : $v}
    }]
    dict get [gazalf::thd $times $distorted 1e3 -cycles 4] thd_db
} -match absolute -result {-40.0 0.1}

test thd-1.7 {record of exactly the needed periods} -body {
    lassign [sine_record 1e3 4 500 0.0 {1 1.0 3 0.01}] times values
    dict get [gazalf::thd $times $values 1e3] thd_db
} -match absolute -result {-40.0 0.1}

test thd-1.8 {record shorter than the periods asked for} -body {
    lassign [sine_record 1e3 3 500 0.0 {1 1.0 3 0.01}] times values
    gazalf::thd $times $values 1e3
} -returnCodes error -match glob -result {thd: the record holds 3 periods of 1000 Hz, 4 needed}

test thd-1.9 {record shorter than -cycles} -body {
    lassign [sine_record 1e3 10 500 0.0 {1 1.0 3 0.01}] times values
    gazalf::thd $times $values 1e3 -cycles 12
} -returnCodes error -match glob -result {thd: the record holds 10 periods*12 needed}

test thd-1.10 {no fundamental} -body {
    lassign [sine_record 1e3 10 500 0.5 {}] times values
    gazalf::thd $times $values 1e3
} -returnCodes error -match glob -result {thd: the record has no fundamental*}

test thd-2.1 {ngspice transient through a cubic} -body {
    set directory [makeDirectory thd_cubic]
    run_deck cubic_thd.cir $directory
    set tran [gazalf::raw_plot [gazalf::raw_read [file join $directory cubic_thd.raw]] tran*]
    set result [gazalf::thd [gazalf::vec $tran time] [gazalf::vec $tran v(out)] 20e3]
    list [expr {abs([dict get $result thd_db] - 20.0 * log10(0.01 / 1.03)) < 0.05}] \
        [expr {abs([dict get $result fund_peak] - 1.03) < 1e-3}]
} -result {1 1}

# Integrated noise
test noise-1.1 {flat density} -body {
    set freqs [log_grid 1 1e7 20]
    set density [lmap f $freqs {expr {10e-9}}]
    gazalf::noise_rms $freqs $density 10 500e3
} -match relative -result [list [expr {10e-9 * sqrt(500e3 - 10)}] 1e-9]

test noise-1.2 {1/f density} -body {
    set freqs [log_grid 1 1e7 20]
    set density [lmap f $freqs {expr {sqrt(1e-12 / $f)}}]
    gazalf::noise_rms $freqs $density 10 500e3
} -match relative -result [list [expr {sqrt(1e-12 * log(500e3 / 10.0))}] 1e-9]

test noise-1.3 {flat plus 1/f corner at 1 kHz} -body {
    set freqs [log_grid 1 1e7 20]
    set density [lmap f $freqs {expr {sqrt(1e-16 * (1.0 + 1e3 / $f))}}]
    gazalf::noise_rms $freqs $density 10 100e3
} -match relative -result [list [expr {sqrt(1e-16 * ((100e3 - 10) + 1e3 * log(1e4)))}] 0.002]

test noise-1.4 {whole sweep} -body {
    set freqs [log_grid 10 1e5 10]
    set density [lmap f $freqs {expr {1e-8}}]
    gazalf::noise_rms $freqs $density [lindex $freqs 0] [lindex $freqs end]
} -match relative -result [list [expr {1e-8 * sqrt(1e5 - 10)}] 1e-9]

test noise-1.5 {band starts below the data} -body {
    gazalf::noise_rms [log_grid 10 1e5 10] [lrepeat 41 1e-8] 5 1e4
} -returnCodes error -match glob -result {noise_rms: 5 to 10000 Hz is not inside the data*}

test noise-1.6 {band ends above the data} -body {
    gazalf::noise_rms [log_grid 10 1e5 10] [lrepeat 41 1e-8] 10 2e5
} -returnCodes error -match glob -result {noise_rms: * is not inside the data*}

test noise-1.7 {band in the wrong order} -body {
    gazalf::noise_rms [log_grid 10 1e5 10] [lrepeat 41 1e-8] 1e4 100
} -returnCodes error -match glob -result {noise_rms: f1 * must lie below f2*}

test noise-2.1 {agrees with the integral of ngspice} -body {
    set directory [makeDirectory noise_rc]
    run_deck rc_noise.cir $directory
    set plots [gazalf::raw_read [file join $directory rc_noise.raw]]
    set spectrum [gazalf::raw_plot $plots *spectral*]
    set total [gazalf::vec [gazalf::raw_plot $plots integrated*] v(onoise_total)]
    set rms [gazalf::noise_rms [gazalf::vec $spectrum frequency] \
        [gazalf::vec $spectrum onoise_spectrum] 10 1e6]
    expr {abs($rms / $total - 1.0) < 1e-6}
} -result 1

# Settling
test settling-1.1 {exponential decay to 1% of its start} -body {
    set times {}
    for {set k 0} {$k <= 2000} {incr k} {lappend times [expr {$k * 1e-9}]}
    set errors [lmap t $times {expr {-0.5 * exp(-$t / 100e-9)}}]
    gazalf::settling_time $times $errors 5e-3
} -match relative -result [list [expr {100e-9 * log(100.0)}] 1e-3]

test settling-1.2 {counted from the first point, last exit from the band} -body {
    gazalf::settling_time {2.0 3.0 4.0 5.0 6.0} {0.0 2.0 0.5 -3.0 0.0} 1.0
} -match absolute -result {3.6666667 1e-6}

test settling-1.3 {an error that never leaves the band} -body {
    gazalf::settling_time {0 1 2} {0.1 -0.2 0.1} 1.0
} -result 0.0

test settling-2.1 {a record that ends outside the band fails} -body {
    gazalf::settling_time {0 1 2} {0.1 0.2 -1.5} 1.0
} -returnCodes error -match glob -result {settling_time: the error is -1.5 at the end of the record*}

test settling-2.2 {a garbled error fails} -body {
    gazalf::settling_time {0 1 2} {0.1 nan 0.1} 1.0
} -returnCodes error -match glob -result {*not a finite number*}

test settling-2.3 {a limit that is not positive fails} -body {
    gazalf::settling_time {0 1 2} {0.1 0.2 0.1} 0
} -returnCodes error -match glob -result {*must be positive*}

# Windows of a record
test window-1.1 {ends included} -body {
    gazalf::window {0 1 2 3 4} {10 11 12 13 14} 1 3
} -result {{1 2 3} {11 12 13}}

test window-2.1 {a window with one point fails} -body {
    gazalf::window {0 1 2 3 4} {10 11 12 13 14} 1.5 2.5
} -returnCodes error -match glob -result {window: fewer than two points*}

test window-2.2 {a garbled end fails} -body {
    gazalf::window {0 1 2 3 4} {10 11 12 13 14} 1 x
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
