# Interpolation, crossings, cutoff, THD and integrated noise

proc ::gazalf::CheckAscending {who what values} {
    set previous {}
    foreach value $values {
        if {$previous ne {} && $value < $previous} {
            error "$who: $what must not decrease ($previous then $value)"
        }
        set previous $value
    }
}

proc ::gazalf::CheckCurve {who xs ys minimum_points} {
    check_same_length $who $xs $ys
    if {[llength $xs] < $minimum_points} {
        error "$who: need at least $minimum_points points, got [llength $xs]"
    }
    check_numbers $who "the x list" $xs
    check_numbers $who "the y list" $ys
    CheckAscending $who "the x list" $xs
}

proc ::gazalf::CheckLogAxis {who xs} {
    foreach x $xs {
        if {$x <= 0} {
            error "$who: a log axis needs positive values, got $x"
        }
    }
}

# Index lo of the segment xs(lo) <= x <= xs(lo + 1), by bisection
proc ::gazalf::Segment {xs x} {
    set lo 0
    set hi [expr {[llength $xs] - 1}]
    while {$hi - $lo > 1} {
        set middle [expr {($lo + $hi) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    return $lo
}

proc ::gazalf::LinePoint {x0 y0 x1 y1 x} {
    if {$x1 == $x0} {
        return $y0
    }
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}
}

proc ::gazalf::interp {xs ys x args} {
    set logx [expr {$args eq "-logx"}]
    if {!$logx && [llength $args] > 0} {
        error "interp: unknown option '$args' (use -logx)"
    }
    CheckCurve interp $xs $ys 2
    check_numbers interp "x" [list $x]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "interp: $x is outside the data ($first to $last)"
    }

    set k [Segment $xs $x]
    lassign [lrange $xs $k [expr {$k + 1}]] x0 x1
    lassign [lrange $ys $k [expr {$k + 1}]] y0 y1
    if {$logx} {
        CheckLogAxis interp [list $x0 $x1]
        return [LinePoint [expr {log($x0)}] $y0 [expr {log($x1)}] $y1 [expr {log($x)}]]
    }
    return [LinePoint $x0 $y0 $x1 $y1 $x]
}

# First x where ys passes level in the given direction
proc ::gazalf::cross {xs ys level args} {
    set direction either
    set logx 0
    foreach option $args {
        switch -- $option {
            -rise {set direction rise}
            -fall {set direction fall}
            -logx {set logx 1}
            default {error "cross: unknown option '$option' (use -rise, -fall or -logx)"}
        }
    }
    CheckCurve cross $xs $ys 2
    check_numbers cross "level" [list $level]
    if {$logx} {
        CheckLogAxis cross $xs
    }

    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        set falls [expr {$y0 >= $level && $y1 < $level}]
        set rises [expr {$y0 <= $level && $y1 > $level}]
        if {($falls && $direction ne "rise") || ($rises && $direction ne "fall")} {
            if {$logx} {
                return [expr {exp([LinePoint $y0 [expr {log($x0)}] $y1 [expr {log($x1)}] $level])}]
            }
            return [LinePoint $y0 $x0 $y1 $x1 $level]
        }
        set x0 $x1
        set y0 $y1
    }
    error "cross: the data never [string map {either crosses rise rises fall falls} $direction] through $level"
}

proc ::gazalf::f3db {freqs gain_db} {
    CheckCurve f3db $freqs $gain_db 2
    CheckLogAxis f3db $freqs
    set level [expr {[lindex $gain_db 0] - 3.0103}]
    if {[catch {cross $freqs $gain_db $level -fall -logx} frequency]} {
        error "f3db: the gain never falls 3.0103 dB below its value at [lindex $freqs 0] Hz"
    }
    return $frequency
}

# The record is resampled linearly, so the transient needs a maximum step
# well below a period of the highest harmonic. The interpolation error is
# about (2 pi f step)^2 / 8 of the amplitude.
proc ::gazalf::thd {times values f0 args} {
    set cycles 4
    set harmonics 9
    if {[llength $args] % 2} {
        error "thd: option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -cycles {set cycles $value}
            -harmonics {set harmonics $value}
            default {error "thd: unknown option '$option' (use -cycles or -harmonics)"}
        }
    }
    if {![string is entier -strict $cycles] || $cycles < 1} {
        error "thd: -cycles must be a positive integer, got '$cycles'"
    }
    if {![string is entier -strict $harmonics] || $harmonics < 2} {
        error "thd: -harmonics must be an integer of at least 2, got '$harmonics'"
    }
    CheckCurve thd $times $values 2
    check_numbers thd "f0" [list $f0]
    if {$f0 <= 0} {
        error "thd: f0 must be positive, got $f0"
    }

    # window of whole periods at the end
    set span [expr {$cycles / double($f0)}]
    set stop [lindex $times end]
    set start [expr {$stop - $span}]
    set first [lindex $times 0]
    if {$start < $first - 1e-9 * $span} {
        set have [expr {($stop - $first) * $f0}]
        error "thd: the record holds [format %.3g $have] periods of [format %g $f0] Hz, $cycles needed"
    }

    set k [Segment $times [expr {max($start, $first)}]]
    set inside [expr {[llength $times] - $k - ([lindex $times $k] < $start)}]
    set size 4096
    while {$size <= 8 * $inside} {
        set size [expr {$size * 2}]
    }
    if {$harmonics * $cycles >= $size / 2} {
        error "thd: harmonic $harmonics lies above half the resampled rate"
    }

    # uniform resampling
    set step [expr {$span / $size}]
    set last [expr {[llength $times] - 1}]
    set samples {}
    set total 0.0
    set largest 0.0
    for {set j 0} {$j < $size} {incr j} {
        set t [expr {max($start + $j * $step, $first)}]
        while {$k < $last - 1 && [lindex $times $k+1] < $t} {
            incr k
        }
        set sample [LinePoint [lindex $times $k] [lindex $values $k] \
            [lindex $times $k+1] [lindex $values $k+1] $t]
        lappend samples $sample
        set total [expr {$total + $sample}]
        set largest [expr {max($largest, abs($sample))}]
    }
    set dc [expr {$total / $size}]

    # DFT at the fundamental and its harmonics, with the phase index reduced
    # modulo the size so that the angle stays exact
    set omega [expr {2.0 * acos(-1) / $size}]
    set power 0.0
    for {set h 1} {$h <= $harmonics} {incr h} {
        set bin [expr {$h * $cycles}]
        set re 0.0
        set im 0.0
        set j 0
        foreach sample $samples {
            set angle [expr {$omega * (($bin * $j) % $size)}]
            set re [expr {$re + $sample * cos($angle)}]
            set im [expr {$im - $sample * sin($angle)}]
            incr j
        }
        set amplitude [expr {2.0 * hypot($re, $im) / $size}]
        if {$h == 1} {
            set fundamental $amplitude
        } else {
            set power [expr {$power + $amplitude * $amplitude}]
        }
    }
    if {$fundamental <= 1e-12 * $largest || $power == 0} {
        error "thd: the record has no fundamental at [format %g $f0] Hz, or no harmonics at all"
    }

    dict create thd_db [expr {10.0 * log10($power) - 20.0 * log10($fundamental)}] \
        fund_peak $fundamental dc $dc
}

# The squared density is integrated as a power law between neighbouring
# points, which is exact for white and 1/f noise. A segment with a zero end
# has no power law and is integrated as a trapezoid.
proc ::gazalf::noise_rms {freqs density f1 f2} {
    CheckCurve noise_rms $freqs $density 2
    CheckLogAxis noise_rms $freqs
    check_numbers noise_rms "f1 and f2" [list $f1 $f2]
    foreach value $density {
        if {$value < 0} {
            error "noise_rms: density must not be negative, got $value"
        }
    }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$f1 >= $f2} {
        error "noise_rms: f1 ([format %g $f1]) must lie below f2 ([format %g $f2])"
    }

    # grid end points may carry rounding from the sweep
    if {$f1 < $first * (1 - 1e-9) || $f2 > $last * (1 + 1e-9)} {
        error "noise_rms: [format %g $f1] to [format %g $f2] Hz is not inside the data ([format %g $first] to [format %g $last] Hz)"
    }
    set f1 [expr {max($f1, $first)}]
    set f2 [expr {min($f2, $last)}]

    set total 0.0
    foreach fa [lrange $freqs 0 end-1] fb [lrange $freqs 1 end] \
            da [lrange $density 0 end-1] db [lrange $density 1 end] {
        set lo [expr {max($fa, $f1)}]
        set hi [expr {min($fb, $f2)}]
        if {$hi <= $lo} {
            continue
        }
        set sa [expr {$da * $da}]
        set sb [expr {$db * $db}]
        if {$sa == 0 || $sb == 0} {
            set s_lo [LinePoint $fa $sa $fb $sb $lo]
            set s_hi [LinePoint $fa $sa $fb $sb $hi]
            set total [expr {$total + 0.5 * ($s_lo + $s_hi) * ($hi - $lo)}]
            continue
        }
        set slope [expr {log($sb / $sa) / log($fb / $fa)}]
        set s_lo [expr {$sa * pow($lo / $fa, $slope)}]
        set span [expr {log($hi / $lo)}]
        set exponent [expr {($slope + 1.0) * $span}]
        if {abs($exponent) < 1e-8} {
            set factor [expr {$span * (1.0 + 0.5 * $exponent)}]
        } else {
            set factor [expr {(exp($exponent) - 1.0) / ($slope + 1.0)}]
        }
        set total [expr {$total + $s_lo * $lo * $factor}]
    }
    return [expr {sqrt($total)}]
}

# Time from the first point of a record until the error last comes back
# inside +-limit, 0 if it never leaves. A record that ends outside the band
# has not settled and fails.
proc ::gazalf::settling_time {times errors limit} {
    CheckCurve settling_time $times $errors 2
    check_numbers settling_time "the limit" [list $limit]
    if {$limit <= 0} {
        error "settling_time: the limit must be positive, got $limit"
    }
    if {abs([lindex $errors end]) > $limit} {
        error "settling_time: the error is [format %.3g [lindex $errors end]] at the end of the record, outside +-[format %.3g $limit]"
    }
    set settled [lindex $times 0]
    set t0 {}
    foreach t $times e $errors {
        set e [expr {abs($e)}]
        if {$t0 ne {} && $e0 > $limit && $e <= $limit} {
            set settled [LinePoint $e0 $t0 $e $t $limit]
        }
        set t0 $t
        set e0 $e
    }
    expr {double($settled - [lindex $times 0])}
}

# Points of a record from tfrom to tto, ends included, as two lists
proc ::gazalf::window {times values tfrom tto} {
    CheckCurve window $times $values 2
    check_numbers window "the window's ends" [list $tfrom $tto]
    set xs {}
    set ys {}
    foreach t $times v $values {
        if {$t >= $tfrom && $t <= $tto} {
            lappend xs $t
            lappend ys $v
        }
    }
    if {[llength $xs] < 2} {
        error "window: fewer than two points from $tfrom to $tto s"
    }
    list $xs $ys
}
