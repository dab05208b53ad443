# Writes xschem/vga.sch: tclsh xschem/vga.tcl xschem/vga.sch
#
# The VGA is regular enough (eight feedback resistors and switches a side, a
# 3-to-8 decoder) that its schematic is typed out from the table below. Edit
# the table and rerun; vga.sch is never edited by hand.

source [file join [file dirname [info script]] table.tcl]

set ports {
    ipin inp ipin inn opin outp opin outn iopin fbp iopin fbn opin cmo ipin cmi opin cmo1 ipin cmi1
    ipin vcm iopin ib iopin sp iopin sn ipin gain2 ipin gain1 ipin gain0
    iopin vdd iopin vss
}

# gain code and the eight feedback ratios. Rf(0) is 39.5 k; Rin is 1.62%
# above it, 0.139 dB, which centres the whole between the gain limits over
# the corners at mid code, with mismatch (the filter alone runs 0.125 dB
# high at tt).
set rin 39536.0
set scale 1.01618
set ratios {}
for {set k 0} {$k < 8} {incr k} {
    lappend ratios [expr {10.0 ** (3.0 * $k / 20.0)}]
}

section "bias from one ib of 8 uA" {
    M MB  nmos ib   ib   vss vss 4 2 1 "ib diode, unit of the nmos mirrors"
    M MBP nmos pb   ib   vss vss 4 2 1 "1 ib into the pmos reference"
    M MPB pmos pb   pb   vdd vdd 5 1 1 "pmos unit, 1/9 of a fold source"
    M MPN pmos ncas pb   vdd vdd 5 1 1 "1 ib for the nmos cascode bias"
    M MNC nmos ncas ncas vss vss 1 4 1 "narrow and long, sinks 0.1 V over vdsat"
    M MPX pmos ncin pb   vdd vdd 5 1 1 "1 ib for the pair's cascode bias"
    M MD  nmos ncin ncin tail vss 4 8 1 "long, on the tail: the pair's drains follow its source, not vdd"
}

section "input pair, cascoded" {
    M MIP nmos dinp sp   tail vss 200 0.45 20 "wide for weak inversion"
    M MIN nmos dinn sn   tail vss 200 0.45 20 "same as MIP"
    M MXP nmos x1n ncin dinp vss 100 0.45 10 "cascode holds the pair's drain against the fold"
    M MXN nmos x1p ncin dinn vss 100 0.45 10 "same as MXP"
    M MT  nmos tail ib   vss vss 128 8 16 "8 ib tail, 1 ib of it through MD; long, so the output common mode that reaches the pair through Rf moves little current"
}

section "first-stage output" {
    M MSP pmos x1p cmi1 vdd   vdd 45 1 9 "9 units of MPB, set by the first stage's common-mode loop"
    M MSN pmos x1n cmi1 vdd   vdd 45 1 9 "same as MSP"
    M MNP nmos x1p   ncas sinkp vss 10 1 2 "cascode lifts the first stage's gain"
    M MNN nmos x1n   ncas sinkn vss 10 1 2 "same as MNP"
    M MKP nmos sinkp ib   vss   vss 12 2 3 "3 ib, fixed: the fold sources follow the pair"
    M MKN nmos sinkn ib   vss   vss 12 2 3 "same as MKP"
}

# The first stage's common mode is held by its own loop: M4 copies the second
# stage's current at an eighth, and the fold sources follow it. The output's
# loop then acts on the second stage alone, and no common-mode path runs from
# the outputs through Rf and the pair back to the outputs. The loop leaves
# the cell at cmo1/cmi1, which the top joins, so it can be opened in place.
section "first-stage common mode" {
    M M4P pmos xs x1p vdd vdd 5 0.5 1 "an eighth of M2P, senses x1p"
    M M4N pmos xs x1n vdd vdd 5 0.5 1 "same as M4P"
    M MXS nmos xs xs vss vss 8 1 4 "diode, takes both senses"
    M MXM nmos cmo1 xs vss vss 4 1 2 "half of MXS: M2 near 6 ib when the fold sources carry the pair and MKP"
    M MPF pmos cmi1 cmi1 vdd vdd 5 1 1 "diode of the fold sources, an MPB unit"
}

section "second stage and Miller compensation" {
    M M2P pmos outp x1n vdd vdd 40 0.5 8 "wide for gm, sets the nondominant pole against 2 pF"
    M M2N pmos outn x1p vdd vdd 40 0.5 8 "same as M2P"
    M M3P nmos outp cmi vss vss 28 1 14 "14/3 MCO, takes what M2 gives at balance, class A well past the Rf current"
    M M3N nmos outn cmi vss vss 28 1 14 "same as M3P"
    R RZP x1n zp 0.5 [rppd_length 6000 0] 0 "above 1/gm2, zero into the left half plane"
    R RZN x1p zn 0.5 [rppd_length 6000 0] 0 "same as RZP"
    C CCP zp outp 50 "Miller, unity loop gain at setting 0 below the output pole"
    C CCN zn outn 50 "same as CCP"
}

section "common-mode feedback" {
    R RSP outp vmid 0.5 [rppd_length 1.15e6 9] 9 "1.15 M sense, at least 1 M at the low resistor corner"
    R RSN outn vmid 0.5 [rppd_length 1.15e6 9] 9 "same as RSP"
    C CSP outp vmid 18.21 "bypass moves the sense pole out"
    C CSN outn vmid 18.21 "same as CSP"
    M MCT nmos ctail ib   vss   vss 8 2 2 "2 ib CMFB tail"
    M MC1 nmos cda   vmid ctail vss 10 1 2 "sense side of the CMFB pair"
    M MC2 nmos cdb   vcm  ctail vss 10 1 2 "vcm drives only this gate"
    M ML1 pmos cda   cda  vdd   vdd 5 1 1 "diode load keeps its pole high"
    M ML2 pmos cdb   cdb  vdd   vdd 5 1 1 "same as ML1"
    M MLM pmos cmo   cda  vdd   vdd 5 1 1 "mirrors the sense side into cmo"
    M MCO nmos cmo   cmo  vss   vss 6 1 3 "short L keeps the cmi pole high, 1 ib at balance"
}

# Each switch is sized in proportion to 1/Rf, and one of switch 0's size
# sits always on in series with Rin, so the on-resistance is the same share
# of every resistor in the loop and drops out of the gain.
foreach {half from sum in} {P fbn sp inp N fbp sn inn} {
    set side [string tolower $half]
    set devices [list R RI$half $in ri$side 1 [rppd_length [expr {$rin * $scale}] 0 1] 0 "40 k input resistor, Rf(0) x $scale, 1 um wide for matching"]
    set wn [format %.2f [expr {20.0 / $scale}]]
    set wp [format %.2f [expr {40.0 / $scale}]]
    lappend devices M MW${half}N nmos ri$side vdd $sum vss $wn 0.45 4 "always on, switch 0 over $scale: the same share of Rin"
    lappend devices M MW${half}P pmos ri$side vss $sum vdd $wp 0.45 4 "pmos of MW${half}N"
    foreach k {0 1 2 3 4 5 6 7} ratio $ratios {
        set bends [lindex {0 0 0 1 1 2 3 4} $k]
        set db [expr {3 * $k}]
        lappend devices R RF$half$k $from r$side$k 1 [rppd_length [expr {$rin * $ratio}] $bends 1] $bends \
            "Rf($k), $db dB, Rin x 10^([expr {3 * $k}]/20)"
        lappend devices C CF$half$k r$side$k $from [lindex {13.95 11.74 9.885 8.305 6.995 5.87 4.92 4.125} $k] \
            "CF Rf = Rin Csum keeps the feedback factor flat"
        set wn [format %.2f [expr {20.0 / $ratio}]]
        set wp [format %.2f [expr {40.0 / $ratio}]]
        set fingers [lindex {4 3 2 2 1 1 1 1} $k]
        lappend devices M MS$half${k}N nmos r$side$k d$k $sum vss $wn 0.45 $fingers "switch $k, width 1/Rf($k) of switch 0"
        lappend devices M MS$half${k}P pmos r$side$k d${k}b $sum vdd $wp 0.45 $fingers "pmos of MS$half${k}N"
    }
    section "feedback network, half $half" $devices
}

set devices {}
foreach bit {2 1 0} {
    lappend devices M MI${bit}AN nmos g${bit}n gain$bit vss vss 2 0.45 1 "input inverter"
    lappend devices M MI${bit}AP pmos g${bit}n gain$bit vdd vdd 4 0.45 1 "twice the nmos for balanced edges"
    lappend devices M MI${bit}BN nmos g${bit}b g${bit}n vss vss 4 0.45 1 "true line, drives eight gates"
    lappend devices M MI${bit}BP pmos g${bit}b g${bit}n vdd vdd 8 0.45 2 "twice the nmos"
}
section "gain code inverters" $devices

# setting k: a NAND3 of the bits' lines to d<k>b (pmos gates), then an
# inverter to d<k> (nmos gates)
set devices {}
foreach k {0 1 2 3 4 5 6 7} {
    set lines {}
    foreach bit {2 1 0} {
        lappend lines [expr {($k >> $bit) & 1 ? "g${bit}b" : "g${bit}n"}]
    }
    lassign $lines a b c
    lappend devices M MN${k}A nmos d${k}b $a n${k}a vss 6 0.45 1 "three in series, three times the inverter's nmos"
    lappend devices M MN${k}B nmos n${k}a $b n${k}b vss 6 0.45 1 "same as MN${k}A"
    lappend devices M MN${k}C nmos n${k}b $c vss vss 6 0.45 1 "same as MN${k}A"
    lappend devices M MP${k}A pmos d${k}b $a vdd vdd 2 0.45 1 "one of three in parallel"
    lappend devices M MP${k}B pmos d${k}b $b vdd vdd 2 0.45 1 "same as MP${k}A"
    lappend devices M MP${k}C pmos d${k}b $c vdd vdd 2 0.45 1 "same as MP${k}A"
    lappend devices M MO${k}N nmos d$k d${k}b vss vss 2 0.45 1 "gate driver of switch $k"
    lappend devices M MO${k}P pmos d$k d${k}b vdd vdd 4 0.45 1 "twice the nmos"
}
section "decoder, one line a setting" $devices

set devices {}
set index 0
foreach {net load reason} {
    outp 50 "output route" outn 50 "output route" sp 30 "summing node, both switch rows"
    sn 30 "summing node, both switch rows" x1p 30 "first-stage output to M2" x1n 30 "first-stage output to M2"
    pb 20 "bias line" cmi1 30 "fold source gates" cmi 30 "bias line"
    ncas 20 "bias line" ncin 20 "bias line" vmid 20 "sense midpoint"
} {
    lappend devices P CW$index $net $load $reason
    incr index
}
foreach k {0 1 2 3 4 5 6 7} {
    lappend devices P CW$index d$k 20 "gate line to both halves"
    incr index
    lappend devices P CW$index d${k}b 20 "gate line to both halves"
    incr index
}
section "wire loads" $devices

write_schematic [lindex $argv 0] $ports "Gain steps, 0 to 21 dB in 3 dB steps" vga.tcl
