# Writes xschem/offset_dac.sch: tclsh xschem/offset_dac.tcl xschem/offset_dac.sch
#
# The offset DAC is an array of identical PMOS units steered between sp and
# sn, a thermometer decoder for its four upper bits and resistor-degenerated
# sinks. Its schematic is typed out from the table below. Edit the table and
# rerun; offset_dac.sch is never edited by hand.

source [file join [file dirname [info script]] table.tcl]

set ports {
    ipin d8 ipin d7 ipin d6 ipin d5 ipin d4 ipin d3 ipin d2 ipin d1 ipin d0
    ipin vref iopin sp iopin sn iopin vdd iopin vss
}

# A unit carries Iu = 1.70 nA, half of the 3.40 nA step: the offset-binary
# bits put u units on sp and 511 - u on sn, one more unit sits on sn, and
# each side sinks 256 units. The sinks and the feeder of the array's diode
# are one NMOS follower each over vref / 435.2 nA, so the sinks match the
# sources by a ratio of rppd resistors.
set unit_w 2
set unit_l 10
set sink_ohms [expr {1.2 / (256 * 1.70e-9)}]

proc units {count} {
    expr {$count * $::unit_w}
}

section "bias of the reference amplifier" {
    M MBS1 pmos nb   vss  bs1 vdd 1 60 1 "always on, four long ones in series: about 0.35 uA and no start-up loop to fail"
    M MBS2 pmos bs1  vss  bs2 vdd 1 60 1 "same as MBS1"
    M MBS3 pmos bs2  vss  bs3 vdd 1 60 1 "same as MBS1"
    M MBS4 pmos bs3  vss  vdd vdd 1 60 1 "same as MBS1"
    M MBD nmos nb   nb   vss vss 2 4 1 "diode of the tail mirror"
    M MBT nmos tail nb   vss vss 4 4 2 "twice the diode"
}

section "reference amplifier and feeder" {
    M MIP nmos xa   vref tail vss 8 2 2 "input on vref, weak inversion"
    M MIN nmos ng   t    tail vss 8 2 2 "same as MIP, input on the feeder's resistor"
    M MLA pmos xa   xa   vdd  vdd 2 4 1 "mirror load, long for a low offset"
    M MLB pmos ng   xa   vdd  vdd 2 4 1 "same as MLA"
    C CC  ng vss 26 "holds the loop's dominant pole on ng, about 1 pF"
    M MF  nmos pg   ng   t    vss 20 8 4 "follower puts vref across RF, its drain feeds the unit diode"
    R RF  t vss 0.5 [rppd_length $sink_ohms 49] 49 "vref / 256 Iu, 2.757 M"
}

section "sinks" {
    M MSP nmos sp   ng   ssp  vss 20 8 4 "copy of MF, 256 Iu out of sp"
    R RSP ssp vss 0.5 [rppd_length $sink_ohms 49] 49 "same as RF: the sink matches the feeder by the resistor ratio"
    M MSN nmos sn   ng   ssn  vss 20 8 4 "same as MSP, out of sn"
    R RSN ssn vss 0.5 [rppd_length $sink_ohms 49] 49 "same as RF"
}

section "unit diode" {
    M MPD pmos pg pg vdd vdd [units 256] $unit_l 256 "256 units take the feeder's 256 Iu"
}

# the array: fifteen elements of 32 units for the thermometer code of the
# upper four bits, five binary ones, and the permanent unit on sn
set elements {}
for {set j 1} {$j <= 15} {incr j} {
    lappend elements t$j 32
}
foreach bit {4 3 2 1 0} {
    lappend elements b$bit [expr {1 << $bit}]
}

set devices {}
foreach {element count} $elements {
    lappend devices M MU$element pmos n$element pg vdd vdd [units $count] $unit_l $count \
        "$count units, $unit_w x $unit_l um each: 1.0 mV of Vth mismatch a unit"
    lappend devices M MA$element pmos sp g${element}a n$element vdd 1 0.45 1 "to sp when its gate is low"
    lappend devices M MB$element pmos sn g${element}b n$element vdd 1 0.45 1 "to sn, the other half of the pair"
}
lappend devices M MUH pmos nh pg vdd vdd [units 1] $unit_l 1 "the permanent unit on sn, half a step"
lappend devices M MBH pmos sn vss nh vdd 1 0.45 1 "always on, so the unit sees the switches' drop"
section "unit array and steering switches" $devices

# logic: a gate is
#   inv out in | nand out a b | nor out a b | aoi out a b c (out = !(a | b & c))
set gates {}

# complements of the bits the rows and columns take; the offset-binary MSB
# (d8 inverted) is r2 below
lappend gates inv u7b d7  inv u6b d6  inv u5b d5

# rows from bits 8 and 7 (r1 = u >= 128, r2 >= 256, r3 >= 384), columns from
# bits 6 and 5 (c1 = low part >= 32, c2 >= 64, c3 >= 96)
lappend gates nand r1 d8 u7b  inv r2 d8  nor r3 d8 u7b
lappend gates nand c1 u6b u5b  inv c2 u6b  nor c3 u6b u5b

# element j is on when the upper value reaches j = 4 h + l: t = r(h+1) | r(h) & c(l),
# with r0 = c0 = 1 and r4 = 0; its a gate (sp switch) takes !t, its b gate t
for {set j 1} {$j <= 15} {incr j} {
    set h [expr {$j / 4}]
    set l [expr {$j % 4}]
    if {$l == 0} {
        lappend gates inv gt${j}a r$h
    } elseif {$h == 0} {
        lappend gates nor gt${j}a r1 c$l
    } elseif {$h == 3} {
        lappend gates nand gt${j}a r3 c$l
    } else {
        lappend gates aoi gt${j}a r[expr {$h + 1}] r$h c$l
    }
    lappend gates inv gt${j}b gt${j}a
}

# binary bits: both switch gates from local inverters
foreach bit {4 3 2 1 0} {
    lappend gates inv gb${bit}a d$bit  inv gb${bit}b gb${bit}a
}

# hv gates at 0.45 um: pmos twice the nmos, series devices doubled
set devices {}
set index 0
set position 0
while {$position < [llength $gates]} {
    set kind [lindex $gates $position]
    switch $kind {
        inv  {set operands 1}
        nand - nor {set operands 2}
        aoi  {set operands 3}
        default {error "offset_dac.tcl: unknown gate $kind"}
    }
    set out [lindex $gates $position+1]
    set inputs [lrange $gates $position+2 [expr {$position + 1 + $operands}]]
    incr position [expr {2 + $operands}]
    incr index
    set name G$index
    switch $kind {
        inv {
            lassign $inputs a
            lappend devices M ${name}N nmos $out $a vss vss 1 0.45 1 "inverter to $out"
            lappend devices M ${name}P pmos $out $a vdd vdd 2 0.45 1 "twice the nmos"
        }
        nand {
            lassign $inputs a b
            lappend devices M ${name}NA nmos $out $a ${name}x vss 2 0.45 1 "nand to $out, two in series"
            lappend devices M ${name}NB nmos ${name}x $b vss vss 2 0.45 1 "same as ${name}NA"
            lappend devices M ${name}PA pmos $out $a vdd vdd 2 0.45 1 "one of two in parallel"
            lappend devices M ${name}PB pmos $out $b vdd vdd 2 0.45 1 "same as ${name}PA"
        }
        nor {
            lassign $inputs a b
            lappend devices M ${name}NA nmos $out $a vss vss 1 0.45 1 "nor to $out, one of two in parallel"
            lappend devices M ${name}NB nmos $out $b vss vss 1 0.45 1 "same as ${name}NA"
            lappend devices M ${name}PA pmos $out $a ${name}x vdd 4 0.45 1 "two in series"
            lappend devices M ${name}PB pmos ${name}x $b vdd vdd 4 0.45 1 "same as ${name}PA"
        }
        aoi {
            lassign $inputs a b c
            lappend devices M ${name}NA nmos $out $a vss vss 1 0.45 1 "and-or-invert to $out, the or input"
            lappend devices M ${name}NB nmos $out $b ${name}x vss 2 0.45 1 "and pair, in series"
            lappend devices M ${name}NC nmos ${name}x $c vss vss 2 0.45 1 "same as ${name}NB"
            lappend devices M ${name}PA pmos $out $a ${name}y vdd 4 0.45 1 "in series with the and pair's parallel pmos"
            lappend devices M ${name}PB pmos ${name}y $b vdd vdd 4 0.45 1 "one of two in parallel"
            lappend devices M ${name}PC pmos ${name}y $c vdd vdd 4 0.45 1 "same as ${name}PB"
        }
    }
}
section "decoder and switch drivers" $devices

set devices {}
set index 0
foreach {net load reason} {
    sp 60 "output route along the array" sn 60 "output route along the array"
    pg 100 "unit gate line under the array" ng 30 "sink and feeder gates" t 20 "feeder source"
} {
    lappend devices P CW$index $net $load $reason
    incr index
}
section "wire loads" $devices

write_schematic [lindex $argv 0] $ports "Offset DAC, 9 bits of 3.40 nA into the summing nodes" offset_dac.tcl
