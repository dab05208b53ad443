# Block-run readings for the behavioural model

# Frequency of the first point, from the low-frequency end, where the phase of
# a response has fallen 45 deg below its phase at the lowest frequency: the
# pole of a one-pole response.
proc ::gazalf::pole_hz {freqs response} {
    check_same_length pole_hz $freqs $response
    CheckLogAxis pole_hz $freqs
    set phases [unwrap_deg [cphase_deg_list $response]]
    set start [lindex $phases 0]
    set lag [lmap phase $phases {expr {$start - $phase}}]
    cross $freqs $lag 45.0
}

# Conductance and capacitance of an admittance, from its value at the lowest
# frequency and at frequency f.
proc ::gazalf::admittance_gc {freqs admittance f} {
    check_same_length admittance_gc $freqs $admittance
    CheckLogAxis admittance_gc $freqs
    set g [cre [lindex $admittance 0]]
    set susceptance [interp $freqs [lmap y $admittance {cim $y}] $f]
    list $g [expr {$susceptance / (2.0 * acos(-1) * $f)}]
}

# Conductance of a MOS in triode against its gate drive v (source-gate for
# the PMOS), G = kp * s ln(1 + exp((v - vt) / s)) with s = 2 n vtherm, the
# smooth turn-on of the tune PMOS model. Least squares on the relative
# error: vt and n on a coarse grid and then a fine one, kp solved at each.
proc ::gazalf::fit_turn_on {volts conductances vtherm} {
    check_same_length fit_turn_on $volts $conductances
    check_numbers fit_turn_on volts $volts
    check_numbers fit_turn_on conductances $conductances
    check_numbers fit_turn_on "the thermal voltage" [list $vtherm]
    if {[llength $volts] < 4} {
        error "fit_turn_on: [llength $volts] points, at least 4 needed"
    }
    foreach g $conductances {
        if {$g <= 0} {
            error "fit_turn_on: conductance $g is not positive"
        }
    }
    set low [::tcl::mathfunc::min {*}$volts]
    set high [::tcl::mathfunc::max {*}$volts]

    set best [TurnOnGrid $volts $conductances $vtherm [expr {$low - 0.5}] $high 0.005 1.0 3.0 0.05]
    lassign $best - - vt n
    set best [TurnOnGrid $volts $conductances $vtherm [expr {$vt - 0.005}] [expr {$vt + 0.005}] 0.0002 \
        [expr {max(0.5, $n - 0.05)}] [expr {$n + 0.05}] 0.002]
    lassign $best error kp vt n
    dict create kp $kp vt $vt n $n error $error
}

proc ::gazalf::TurnOn {v kp vt n vtherm} {
    set slope [expr {2.0 * $n * $vtherm}]
    set x [expr {($v - $vt) / $slope}]
    # ln(1 + e^x) without overflow
    set soft [expr {$x > 30 ? $x : log(1.0 + exp($x))}]
    expr {$kp * $slope * $soft}
}

proc ::gazalf::TurnOnGrid {volts conductances vtherm vt_low vt_high vt_step n_low n_high n_step} {
    set best {}
    for {set i 0} {$vt_low + $i * $vt_step <= $vt_high + 1e-12} {incr i} {
        set vt [expr {$vt_low + $i * $vt_step}]
        for {set j 0} {$n_low + $j * $n_step <= $n_high + 1e-12} {incr j} {
            set n [expr {$n_low + $j * $n_step}]
            set shapes [lmap v $volts {TurnOn $v 1.0 $vt $n $vtherm}]
            # kp minimising the relative squared error
            set num 0.0
            set den 0.0
            foreach b $shapes g $conductances {
                set num [expr {$num + $b / $g}]
                set den [expr {$den + ($b / $g) ** 2}]
            }
            set kp [expr {$num / $den}]
            set error 0.0
            foreach b $shapes g $conductances {
                set error [expr {max($error, abs($kp * $b / $g - 1.0))}]
            }
            if {$best eq {} || $error < [lindex $best 0]} {
                set best [list $error $kp $vt $n]
            }
        }
    }
    return $best
}
