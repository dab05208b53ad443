# Loop gain from Tian's double injection, and phase margin

proc ::gazalf::TianPoint {i1 v1 i2 v2} {
    # D = 2 (i1 v2 - v1 i2) + v1 + i2 and T = -D / (D - 1)
    set cross [csub [cmul $i1 $v2] [cmul $v1 $i2]]
    set sum [cadd [cadd [cmul 2 $cross] $v1] $i2]
    set denominator [csub $sum 1]
    if {[cmag $denominator] == 0} {
        error "tian_loop_gain: the loop gain is infinite at one point"
    }
    cdiv [cmul -1 $sum] $denominator
}

# The probe is a 0 V source in series with the loop and a current source
# into the node at its positive terminal:
#
#   vx a b dc 0 ac 1
#   ix 0 a dc 0 ac 0
#
# Run 1 injects voltage (vx ac 1, ix ac 0) and run 2 injects current
# (vx ac 0, ix ac 1). In both runs v is v(a) and i is i(vx) as ngspice
# reports it, positive from a through vx to b. With the injection at a, the
# result does not depend on which side of the loop a faces, and a stable
# negative-feedback loop gives T large and positive at low frequency.
proc ::gazalf::tian_loop_gain {i1 v1 i2 v2} {
    check_same_length tian_loop_gain $i1 $v1 $i2 $v2
    if {[llength $i1] == 0} {
        error "tian_loop_gain: no points"
    }
    lmap a $i1 b $v1 c $i2 d $v2 {TianPoint $a $b $c $d}
}

# Half-circuit quantity of a pair of sides, (p - n) / 2 or (p + n) / 2
proc ::gazalf::HalfCircuit {sign ps ns} {
    lmap p $ps n $ns {
        lassign [Complex tian_loop_gain $p] pr pi
        lassign [Complex tian_loop_gain $n] nr ni
        list [expr {0.5 * ($pr + $sign * $nr)}] [expr {0.5 * ($pi + $sign * $ni)}]
    }
}

# A fully differential loop is broken on both sides with one probe each,
# wired as above (vxp ap bp with ixp 0 ap, and vxn an bn with ixn 0 an).
# Differential runs drive the sides in antiphase (vxp ac 1 and vxn ac 1 180,
# then ixp ac 1 and ixn ac 1 180). Per side, i is i(vxp) or i(vxn) and v is
# v(ap) or v(an).
proc ::gazalf::tian_loop_gain_dm {i1p i1n v1p v1n i2p i2n v2p v2n} {
    check_same_length tian_loop_gain_dm $i1p $i1n $v1p $v1n $i2p $i2n $v2p $v2n
    tian_loop_gain [HalfCircuit -1 $i1p $i1n] [HalfCircuit -1 $v1p $v1n] \
        [HalfCircuit -1 $i2p $i2n] [HalfCircuit -1 $v2p $v2n]
}

# Common-mode runs drive both sides in phase
proc ::gazalf::tian_loop_gain_cm {i1p i1n v1p v1n i2p i2n v2p v2n} {
    check_same_length tian_loop_gain_cm $i1p $i1n $v1p $v1n $i2p $i2n $v2p $v2n
    tian_loop_gain [HalfCircuit 1 $i1p $i1n] [HalfCircuit 1 $v1p $v1n] \
        [HalfCircuit 1 $i2p $i2n] [HalfCircuit 1 $v2p $v2n]
}

proc ::gazalf::phase_margin {freqs T} {
    check_same_length phase_margin $freqs $T
    if {[llength $freqs] < 2} {
        error "phase_margin: need at least 2 points"
    }
    check_numbers phase_margin "freqs" $freqs
    CheckAscending phase_margin "freqs" $freqs
    CheckLogAxis phase_margin $freqs
    set phases [unwrap_deg [cphase_deg_list $T]]
    set start [lindex $phases 0]
    if {abs($start) > 90} {
        error "phase_margin: loop sign looks swapped, the phase at [lindex $freqs 0] Hz is [format %.1f $start] deg instead of within 90 deg of 0"
    }

    set level_db [cdb_list $T]
    if {[catch {cross $freqs $level_db 0 -fall -logx} unity]} {
        error "phase_margin: |T| never falls through 1"
    }
    set phase [interp $freqs $phases $unity -logx]
    dict create pm_deg [expr {180.0 + $phase}] fu $unity
}

# DC loop gain in place of a fully differential inverting amplifier with a
# resistive feedback network, from the node voltages of a closed-loop run:
# vin across its input resistors, vsum across its summing nodes (OTA plus
# input minus OTA minus input) and vout across its outputs. Each summing node
# sits at (1 - beta) of its input plus beta of the opposite output, so
#   beta = (vin - vsum) / (vin + vout)  and  T = (vout / vsum) beta.
proc ::gazalf::inverting_loop_gain {vin vsum vout} {
    check_numbers inverting_loop_gain "node voltages" [list $vin $vsum $vout]
    if {$vsum == 0 || $vin + $vout == 0} {
        error "inverting_loop_gain: the node voltages give no finite feedback factor"
    }
    set beta [expr {($vin - $vsum) / double($vin + $vout)}]
    set gain [expr {$vout / double($vsum)}]
    if {$beta <= 0 || $beta >= 1} {
        error "inverting_loop_gain: feedback factor [format %.4g $beta] is not between 0 and 1"
    }
    if {$gain <= 0} {
        error "inverting_loop_gain: the OTA gain is [format %.4g $gain], the loop is not negative feedback"
    }
    expr {$gain * $beta}
}
