# Trim search, extremes and printed figures

# Two codes tie when their distances to the target agree to 1e-12 of the
# target, so that rounding in the cutoffs cannot break a tie.
proc ::gazalf::trim_pick {codes fcs target} {
    if {[llength $codes] == 0} {
        error "trim_pick: no codes"
    }
    check_same_length trim_pick $codes $fcs
    check_numbers trim_pick "codes" $codes
    check_numbers trim_pick "cutoffs" $fcs
    check_numbers trim_pick "target" [list $target]

    set tolerance [expr {1e-12 * abs($target)}]
    set best_code {}
    foreach code $codes fc $fcs {
        set distance [expr {abs($fc - $target)}]
        if {$best_code eq {}
                || $distance < $best_distance - $tolerance
                || ($distance <= $best_distance + $tolerance && $code < $best_code)} {
            set best_code $code
            set best_distance $distance
        }
    }
    return $best_code
}

proc ::gazalf::steps_pct {fcs} {
    if {[llength $fcs] < 2} {
        error "steps_pct: need at least 2 cutoffs, got [llength $fcs]"
    }
    check_numbers steps_pct "cutoffs" $fcs
    lmap low [lrange $fcs 0 end-1] high [lrange $fcs 1 end] {
        if {$low == 0} {
            error "steps_pct: a cutoff of zero has no relative step"
        }
        expr {100.0 * ($high / double($low) - 1.0)}
    }
}

# Ties go to the first index
proc ::gazalf::worst {values mode} {
    if {$mode ni {min max}} {
        error "worst: mode must be min or max, got '$mode'"
    }
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    check_numbers worst "values" $values
    set best_index 0
    set best [lindex $values 0]
    set index 0
    foreach value $values {
        if {($mode eq "min" && $value < $best) || ($mode eq "max" && $value > $best)} {
            set best $value
            set best_index $index
        }
        incr index
    }
    list $best $best_index
}

# Differential peak input for vout_vpp peak to peak at the output
proc ::gazalf::thd_input_amp {gain_db vout_vpp} {
    check_numbers thd_input_amp "gain and output swing" [list $gain_db $vout_vpp]
    if {$vout_vpp <= 0} {
        error "thd_input_amp: output swing must be positive, got $vout_vpp"
    }
    expr {($vout_vpp / 2.0) / pow(10.0, $gain_db / 20.0)}
}

proc ::gazalf::figure {name value {fmt %.6g}} {
    if {![regexp {^\S+$} $name]} {
        error "figure: name '$name' must be one word"
    }
    if {![is_finite $value]} {
        error "figure: $name has no finite value ('$value')"
    }
    puts "$name = [format $fmt $value]"
}


# The code that trim_pick would choose, found by bisection for cutoffs that
# rise with the code, which the trim bench checks (tune_monotonic). cutoff is
# a command prefix that returns the cutoff of the code appended to it, and
# each code is asked for once at most. Returns the code and the number of
# codes asked for.
proc ::gazalf::trim_bisect {cutoff codes target} {
    check_numbers trim_bisect "target" [list $target]
    set count [llength $codes]
    if {$count == 0} {
        error "trim_bisect: no codes"
    }
    set known [dict create]

    # first index whose cutoff reaches the target
    set lo 0
    set hi $count
    while {$lo < $hi} {
        set middle [expr {($lo + $hi) / 2}]
        if {[BisectCutoff $cutoff $codes known $middle] < $target} {
            set lo [expr {$middle + 1}]
        } else {
            set hi $middle
        }
    }
    set candidates [lsort -integer -unique [list [expr {max($lo - 1, 0)}] [expr {min($lo, $count - 1)}]]]
    set fcs [lmap index $candidates {BisectCutoff $cutoff $codes known $index}]
    list [trim_pick [lmap index $candidates {lindex $codes $index}] $fcs $target] [dict size $known]
}

proc ::gazalf::BisectCutoff {cutoff codes var index} {
    upvar 1 $var known
    if {![dict exists $known $index]} {
        set value [{*}$cutoff [lindex $codes $index]]
        check_numbers trim_bisect "cutoffs" [list $value]
        dict set known $index $value
    }
    dict get $known $index
}
