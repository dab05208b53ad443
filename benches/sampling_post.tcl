# sampling: sine fits to the ADC's samples and to the plain load at the same instants
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

proc logged {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
        error "sampling: no $name in the deck's run.log"
    }
    return $value
}

set f [open [file join $env(SIGNOFF_DIR) run.log]]
set log [read $f]
close $f
set periods [logged $log tone_periods]
set samples [logged $log record_samples]

proc load {name} {
    gazalf::raw_plot [gazalf::raw_read [file join $::env(SIGNOFF_DIR) sampling_$name.raw]] "Transient*"
}

# The ADC takes its sample where the track switch starts to open. The
# source's corner is a breakpoint, so that instant is a time point of its own.
proc sampling_points {plot} {
    set track [gazalf::vec $plot v(track)]
    set picks {}
    set last [expr {[llength $track] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        if {[lindex $track $k] >= 1.0 - 1e-9 && [lindex $track $k+1] < 1.0 - 1e-9} {
            lappend picks $k
        }
    }
    return $picks
}

proc differential {plot positive negative picks} {
    set p [gazalf::vec $plot $positive]
    set n [gazalf::vec $plot $negative]
    lmap k $picks {expr {[lindex $p $k] - [lindex $n $k]}}
}

# sampling instants, the same in both runs
foreach load {plain adc} {
    set plot($load) [load $load]
    set picks($load) [sampling_points $plot($load)]
    if {[llength $picks($load)] != $samples} {
        error "sampling: [llength $picks($load)] track phases end in the $load record, $samples expected"
    }
    set times [gazalf::vec $plot($load) time]
    set at($load) [lmap k $picks($load) {lindex $times $k}]
}
foreach a $at(plain) b $at(adc) {
    if {abs($a - $b) > 1e-12} {
        error "sampling: the two runs sample at different instants ($a and $b s)"
    }
}
set instants $at(plain)
set spacing [expr {([lindex $instants end] - [lindex $instants 0]) / ($samples - 1)}]
set ftone [expr {$periods / ($samples * $spacing)}]

# Lag of b's fundamental behind a's, wrapped to within half a period
proc lag_ns {a b ftone} {
    set pi [expr {acos(-1)}]
    set lag [expr {[lindex [dict get $a phases] 0] - [lindex [dict get $b phases] 0]}]
    set lag [expr {$lag - 2.0 * $pi * round($lag / (2.0 * $pi))}]
    expr {$lag / (2.0 * $pi * $ftone) * 1e9}
}

# input, plain load and sampling capacitors, and the VGA's own lag in each run
set input [gazalf::sine_fit $instants [differential $plot(plain) v(sp) v(sn) $picks(plain)] $ftone -harmonics 1]
set input_amplitude [lindex [dict get $input amplitudes] 0]
foreach load {plain adc} positive {v(outp) v(adc_capp)} negative {v(outn) v(adc_capn)} {
    set fit($load) [gazalf::sine_fit $instants [differential $plot($load) $positive $negative $picks($load)] \
        $ftone -harmonics 7]
    set amplitude [lindex [dict get $fit($load) amplitudes] 0]
    gazalf::figure ${load}_gain_db [expr {20.0 * log10($amplitude / $input_amplitude)}]
    gazalf::figure ${load}_thd_db [dict get $fit($load) thd_db]
    gazalf::figure ${load}_residual_uv [expr {[dict get $fit($load) residual_rms] * 1e6}]
    gazalf::figure ${load}_vout_vpp [expr {2.0 * $amplitude}]

    set vga_input [gazalf::sine_fit $instants [differential $plot($load) v(xdut.o3p) v(xdut.o3n) $picks($load)] \
        $ftone -harmonics 1]
    gazalf::figure ${load}_vga_delay_ns [lag_ns $vga_input $fit($load) $ftone]
}
gazalf::figure adc_delay_ns [lag_ns $fit(plain) $fit(adc) $ftone]
gazalf::figure ftone_hz $ftone
