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
