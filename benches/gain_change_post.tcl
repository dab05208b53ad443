# gain_change: settling after each change of the gain pins, against the steady state that follows it
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

set ftone [expr {($env(SIGNOFF_RANGE) ? 500e3 : 100e3) / 5.0}]
set period [expr {1.0 / $ftone}]

set plot [gazalf::raw_plot [gazalf::raw_read [file join $env(SIGNOFF_DIR) gain_change.raw]] "Transient*"]
set times [gazalf::vec $plot time]
set outp [gazalf::vec $plot v(outp)]
set outn [gazalf::vec $plot v(outn)]
set vd [lmap p $outp n $outn {expr {$p - $n}}]
set cm [lmap p $outp n $outn {expr {($p + $n) / 2.0}}]
set drive [gazalf::vec $plot v(gain_drive)]

# pin edges, where the drive crosses half the supply
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
set edges {}
foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] d0 [lrange $drive 0 end-1] d1 [lrange $drive 1 end] {
    if {($d0 < $half) != ($d1 < $half)} {
        lappend edges [gazalf::LinePoint $d0 $t0 $d1 $t1 $half]
    }
}
if {[llength $edges] != 4} {
    error "gain_change: [llength $edges] pin edges in the record, 4 expected"
}

# Each change is judged against a sine fitted over the last period before the
# next one, so it must settle before that period starts.
set stops [concat [lrange $edges 1 end] [lindex $times end]]
foreach edge $edges stop $stops direction {up down up down} phase {zero zero peak peak} {
    set stop [expr {$stop - 2e-9}]
    set fit_from [expr {$stop - $period}]
    lassign [gazalf::window $times $vd $fit_from $stop] xs ys
    set fit [gazalf::sine_fit $xs $ys $ftone -harmonics 5]
    set amplitude [lindex [dict get $fit amplitudes] 0]
    set limit [expr {0.01 * $amplitude}]
    if {[dict get $fit residual_rms] > 0.1 * $limit} {
        error "gain_change: the steady state after the $direction change at the $phase leaves\
            [format %.3g [dict get $fit residual_rms]] V rms, too much for a band of [format %.3g $limit] V"
    }

    lassign [gazalf::window $times $vd $edge $stop] xs ys
    set errors [lmap t $xs v $ys {expr {$v - [gazalf::sine_value $fit $t]}}]
    set settle [gazalf::settling_time $xs $errors $limit]
    if {$edge + $settle > $fit_from} {
        error "gain_change: the $direction change at the $phase settles only in the period that the fit takes"
    }
    gazalf::figure settle_${direction}_${phase}_ns [expr {$settle * 1e9}]
    if {$phase eq "zero"} {
        set glitch [tcl::mathfunc::max {*}[lmap e $errors {expr {abs($e)}}]]
        gazalf::figure glitch_${direction}_mv [expr {$glitch * 1e3}]
        gazalf::figure vout_${direction}_vpp [expr {2.0 * $amplitude}]
    }

    lassign [gazalf::window $times $cm [expr {$edge - 0.1 * $period}] $edge] - before
    set before [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    lassign [gazalf::window $times $cm $edge $stop] xs ys
    set excursion [lmap v $ys {expr {$v - $before}}]
    dict lappend cm_excursion $direction [tcl::mathfunc::max {*}[lmap v $excursion {expr {abs($v) * 1e3}}]]
    dict lappend cm_settle $direction [gazalf::settling_time $xs $excursion 1e-3]
}
foreach direction {up down} {
    gazalf::figure cm_${direction}_mv [tcl::mathfunc::max {*}[dict get $cm_excursion $direction]]
    gazalf::figure cm_${direction}_settle_ns [expr {[tcl::mathfunc::max {*}[dict get $cm_settle $direction]] * 1e9}]
}
