# Least-squares sine fit at a known frequency, with harmonics

# Fits dc + sum of amplitude(h) sin(2 pi h f t + phase(h)), h = 1 to
# -harmonics, to samples at any times. The times are taken as they are, so
# two records sampled at the same instants can be compared by phase. A
# harmonic that the sample times cannot tell from another (or from dc) makes
# the fit fail rather than split the power between them.
proc ::gazalf::sine_fit {times values frequency args} {
    set harmonics 5
    if {[llength $args] % 2} {
        error "sine_fit: option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -harmonics {set harmonics $value}
            default {error "sine_fit: unknown option '$option' (use -harmonics)"}
        }
    }
    if {![string is entier -strict $harmonics] || $harmonics < 1} {
        error "sine_fit: -harmonics must be a positive integer, got '$harmonics'"
    }
    check_same_length sine_fit $times $values
    check_numbers sine_fit "the times" $times
    check_numbers sine_fit "the values" $values
    check_numbers sine_fit "the frequency" [list $frequency]
    if {$frequency <= 0} {
        error "sine_fit: the frequency must be positive, got $frequency"
    }
    set unknowns [expr {2 * $harmonics + 1}]
    set count [llength $values]
    if {$count <= $unknowns} {
        error "sine_fit: $count samples for $unknowns unknowns, more are needed"
    }

    # normal equations, columns 1, then sin and cos of each harmonic
    set size $unknowns
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    foreach t $times y $values {
        set row [SineRow $omega $t $harmonics]
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $a * $y}]
            for {set j 0} {$j <= $i} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $a * [lindex $row $j]}]
            }
        }
    }
    set solution [CholeskySolve $normal $right]

    # amplitudes, phases and the rms of what is left
    set amplitudes {}
    set phases {}
    foreach {s c} [lrange $solution 1 end] {
        lappend amplitudes [expr {hypot($s, $c)}]
        lappend phases [expr {atan2($c, $s)}]
    }
    set squares 0.0
    foreach t $times y $values {
        set model 0.0
        foreach a [SineRow $omega $t $harmonics] x $solution {
            set model [expr {$model + $a * $x}]
        }
        set squares [expr {$squares + ($y - $model) ** 2}]
    }

    set fundamental [lindex $amplitudes 0]
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude ** 2}]
    }
    set largest [tcl::mathfunc::max {*}[lmap y $values {expr {abs($y)}}]]
    if {$fundamental <= 1e-12 * $largest} {
        error "sine_fit: the record has no fundamental at [format %g $frequency] Hz"
    }
    set thd_db {}
    if {$harmonics > 1} {
        if {$power == 0} {
            error "sine_fit: the harmonics are exactly zero, so the THD has no level"
        }
        set thd_db [expr {10.0 * log10($power) - 20.0 * log10($fundamental)}]
    }

    dict create frequency $frequency dc [lindex $solution 0] amplitudes $amplitudes \
        phases $phases thd_db $thd_db residual_rms [expr {sqrt($squares / $count)}] count $count
}

# Value of a fitted waveform at time t
proc ::gazalf::sine_value {fit t} {
    check_numbers sine_value "the time" [list $t]
    set omega [expr {2.0 * acos(-1) * [dict get $fit frequency]}]
    set value [dict get $fit dc]
    set h 1
    foreach amplitude [dict get $fit amplitudes] phase [dict get $fit phases] {
        set value [expr {$value + $amplitude * sin($h * $omega * $t + $phase)}]
        incr h
    }
    return $value
}

proc ::gazalf::SineRow {omega t harmonics} {
    set row [list 1.0]
    for {set h 1} {$h <= $harmonics} {incr h} {
        set angle [expr {$h * $omega * $t}]
        lappend row [expr {sin($angle)}] [expr {cos($angle)}]
    }
    return $row
}

# Solves the symmetric system held in the lower triangle of normal. A pivot
# that falls to almost nothing against its own diagonal means two columns
# are the same at these sample times.
proc ::gazalf::CholeskySolve {normal right} {
    set size [llength $right]
    set lower [lrepeat $size [lrepeat $size 0.0]]
    for {set j 0} {$j < $size} {incr j} {
        set pivot [lindex $normal $j $j]
        for {set k 0} {$k < $j} {incr k} {
            set pivot [expr {$pivot - [lindex $lower $j $k] ** 2}]
        }
        if {$pivot <= 1e-9 * [lindex $normal $j $j]} {
            set what [expr {$j == 0 ? "dc" : "harmonic [expr {($j + 1) / 2}]"}]
            error "sine_fit: $what cannot be told from the other terms at these sample times"
        }
        set pivot [expr {sqrt($pivot)}]
        lset lower $j $j $pivot
        for {set i [expr {$j + 1}]} {$i < $size} {incr i} {
            set sum [lindex $normal $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $lower $i $k] * [lindex $lower $j $k]}]
            }
            lset lower $i $j [expr {$sum / $pivot}]
        }
    }

    # forward, then back substitution
    set z {}
    for {set i 0} {$i < $size} {incr i} {
        set sum [lindex $right $i]
        for {set k 0} {$k < $i} {incr k} {
            set sum [expr {$sum - [lindex $lower $i $k] * [lindex $z $k]}]
        }
        lappend z [expr {$sum / [lindex $lower $i $i]}]
    }
    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $z $i]
        for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $lower $k $i] * [lindex $x $k]}]
        }
        lset x $i [expr {$sum / [lindex $lower $i $i]}]
    }
    return $x
}
