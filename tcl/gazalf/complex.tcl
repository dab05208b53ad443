# Complex numbers as {re im}, a plain real number is taken as {x 0}

proc ::gazalf::Complex {who z} {
    switch -- [llength $z] {
        1 {set z [list $z 0.0]}
        2 {}
        default {error "$who: '$z' is not a complex number {re im}"}
    }
    lassign $z re im
    if {![is_finite $re] || ![is_finite $im]} {
        error "$who: '$z' is not a complex number {re im}"
    }
    return $z
}

proc ::gazalf::cre {z} {
    lindex [Complex cre $z] 0
}

proc ::gazalf::cim {z} {
    lindex [Complex cim $z] 1
}

proc ::gazalf::cmag {z} {
    lassign [Complex cmag $z] re im
    expr {hypot($re, $im)}
}

proc ::gazalf::cphase_deg {z} {
    lassign [Complex cphase_deg $z] re im
    if {$re == 0 && $im == 0} {
        error "cphase_deg: zero has no phase"
    }
    expr {atan2($im, $re) * 180.0 / acos(-1)}
}

proc ::gazalf::cdb {z} {
    set magnitude [cmag $z]
    if {$magnitude == 0} {
        error "cdb: zero has no level in dB"
    }
    expr {20.0 * log10($magnitude)}
}

proc ::gazalf::cadd {a b} {
    lassign [Complex cadd $a] ar ai
    lassign [Complex cadd $b] br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc ::gazalf::csub {a b} {
    lassign [Complex csub $a] ar ai
    lassign [Complex csub $b] br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc ::gazalf::cmul {a b} {
    lassign [Complex cmul $a] ar ai
    lassign [Complex cmul $b] br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::gazalf::cdiv {a b} {
    lassign [Complex cdiv $a] ar ai
    lassign [Complex cdiv $b] br bi
    set denominator [expr {double($br * $br + $bi * $bi)}]
    if {$denominator == 0} {
        error "cdiv: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
        [expr {($ai * $br - $ar * $bi) / $denominator}]
}

# List versions
proc ::gazalf::cmag_list {zs} {
    lmap z $zs {cmag $z}
}

proc ::gazalf::cdb_list {zs} {
    lmap z $zs {cdb $z}
}

proc ::gazalf::cphase_deg_list {zs} {
    lmap z $zs {cphase_deg $z}
}

proc ::gazalf::csub_list {as bs} {
    check_same_length csub_list $as $bs
    lmap a $as b $bs {csub $a $b}
}

proc ::gazalf::cdiv_list {as bs} {
    check_same_length cdiv_list $as $bs
    lmap a $as b $bs {cdiv $a $b}
}

proc ::gazalf::cmul_list {as bs} {
    check_same_length cmul_list $as $bs
    lmap a $as b $bs {cmul $a $b}
}

# Each point moves by whole turns until it lies within 180 deg of the one
# before, so the first point keeps its principal value.
proc ::gazalf::unwrap_deg {phases} {
    check_numbers unwrap_deg phases $phases
    set unwrapped {}
    set offset 0.0
    set previous {}
    foreach phase $phases {
        if {$previous ne {}} {
            set offset [expr {$offset - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend unwrapped [expr {$phase + $offset}]
    }
    return $unwrapped
}
