# range_change: settling of the output after each range switch, against a run held at the new range
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

proc load {name} {
    gazalf::raw_plot [gazalf::raw_read [file join $::env(SIGNOFF_DIR) $name.raw]] "Transient*"
}

proc differential {plot} {
    lmap p [gazalf::vec $plot v(outp)] n [gazalf::vec $plot v(outn)] {expr {$p - $n}}
}

# Values of a record at the given ascending times, in one pass over both.
# gazalf::interp checks the whole record on every call, far too slow here.
proc resample {times xs ys} {
    set last [expr {[llength $xs] - 1}]
    set k 0
    set result {}
    foreach t $times {
        if {$t < [lindex $xs 0] || $t > [lindex $xs end]} {
            error "resample: $t s is outside the reference run ([lindex $xs 0] to [lindex $xs end] s)"
        }
        while {$k < $last - 1 && [lindex $xs $k+1] < $t} {
            incr k
        }
        lappend result [gazalf::LinePoint [lindex $xs $k] [lindex $ys $k] \
            [lindex $xs $k+1] [lindex $ys $k+1] $t]
    }
    return $result
}

# Time from the switch to the last crossing of the limit. The error must then
# stay inside for the last 80% of the window, or the run is too short to tell.
proc settling {times errors limit what} {
    set tswitch [lindex $times 0]
    set tstop [lindex $times end]
    set settled $tswitch
    set t0 {}
    foreach t $times e $errors {
        set e [expr {abs($e)}]
        if {$t0 ne {} && $e0 > $limit && $e <= $limit} {
            set settled [gazalf::LinePoint $e0 $t0 $e $t $limit]
        }
        set t0 $t
        set e0 $e
    }
    if {$e0 > $limit || $settled > $tswitch + 0.2 * ($tstop - $tswitch)} {
        error "$what does not settle within [expr {$limit * 1e3}] mV in [expr {($tstop - $tswitch) * 1e6}] us"
    }
    expr {$settled - $tswitch}
}

proc largest {values} {
    tcl::mathfunc::max {*}[lmap v $values {expr {abs($v)}}]
}

# switching run and its switch instants
set switching [load range_switch]
set times [gazalf::vec $switching time]
set vd [differential $switching]
set cm [lmap p [gazalf::vec $switching v(outp)] n [gazalf::vec $switching v(outn)] {
    expr {($p + $n) / 2.0}
}]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
set tdown [gazalf::cross $times [gazalf::vec $switching v(range_drive)] $half -fall]
set tup [gazalf::cross $times [gazalf::vec $switching v(range_drive)] $half -rise]
set tend [lindex $times end]

# error against the run held at the new range, common mode against the 10 us before the switch
foreach {direction reference tswitch tstop} [list down range_low $tdown $tup up range_high $tup $tend] {
    set plot [load $reference]
    set reference_vd [differential $plot]
    set tstop [expr {min($tstop, [lindex [gazalf::vec $plot time] end])}]
    lassign [gazalf::window $times $vd $tswitch $tstop] xs ys
    set error [lmap a $ys b [resample $xs [gazalf::vec $plot time] $reference_vd] {expr {$a - $b}}]
    set what "the differential error after the $direction switch"
    gazalf::figure settle_${direction}_1pct_us [expr {[settling $xs $error 16e-3 $what] * 1e6}]
    gazalf::figure settle_${direction}_0p1pct_us [expr {[settling $xs $error 1.6e-3 $what] * 1e6}]
    gazalf::figure err_${direction}_max_mv [expr {[largest $error] * 1e3}]

    lassign [gazalf::window $times $cm [expr {$tswitch - 10e-6}] $tswitch] - before
    set before [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    lassign [gazalf::window $times $cm $tswitch $tstop] xs ys
    set excursion [lmap v $ys {expr {$v - $before}}]
    set what "the common mode after the $direction switch"
    gazalf::figure cm_${direction}_max_mv [expr {[largest $excursion] * 1e3}]
    gazalf::figure cm_${direction}_settle_us [expr {[settling $xs $excursion 1.6e-3 $what] * 1e6}]
}

# tone size over the last period of the 500 kHz reference
set period 100e-6
lassign [gazalf::window [gazalf::vec $plot time] $reference_vd [expr {$tend - $period}] $tend] - ys
gazalf::figure vout_vpp [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
