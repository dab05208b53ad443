# Writes xschem/comparator.sch: tclsh xschem/comparator.tcl xschem/comparator.sch
#
# The comparator's schematic is typed out from the table below, as the VGA's
# is. Edit the table and rerun; comparator.sch is never edited by hand.

set ports {
    ipin inp ipin inn ipin clk opin q iopin vdd iopin vss
}

# Each section is a title and its devices. A device is
#   M name model drain gate source bulk w l ng reason
#   C name top bottom side reason             (cap_cmim, square)
#   P name net load reason                    (cparasitic to vss)
set sections {}

proc section {title devices} {
    lappend ::sections $title [uplevel 1 [list subst $devices]]
}

section "clock inverter" {
    M MCN nmos clkb clk vss vss 2 0.45 1 "drives the latch tail only"
    M MCP pmos clkb clk vdd vdd 4 0.45 1 "twice the nmos"
}

# matched pairs take their sizes from here, so the two halves cannot differ
set pair_w 160
set precharge_cap 12

# clk low holds fp and fn at vdd, which holds outp and outn at vss through
# MRP and MRN, with both tails off: no static current.
section "preamplifier" {
    M MT1 nmos tail clk  vss  vss 1 4 1 "weak tail switch, about 50 uA at tt, keeps the pair in moderate inversion"
    M M1P nmos fp   inp  tail vss $pair_w 4 16 "640 um2 a side for 0.39 mV of Vt mismatch"
    M M1N nmos fn   inn  tail vss $pair_w 4 16 "same as M1P"
    M MPP pmos fp   clk  vdd  vdd 2 0.45 1 "precharge of fp"
    M MPN pmos fn   clk  vdd  vdd 2 0.45 1 "same as MPP"
    C CFP fp vss $precharge_cap "220 fF holds fp within 0.15 V of vdd when the pair's channel forms"
    C CFN fn vss $precharge_cap "same as CFP"
}

section "latch" {
    M MT2 pmos top  clkb vdd  vdd 8 0.45 2 "latch tail switch"
    M MLPP pmos outp outn top vdd 8 2 1 "cross-coupled pmos, 16 um2 for 0.1 mV at the input"
    M MLPN pmos outn outp top vdd 8 2 1 "same as MLPP"
    M MLNP nmos outp outn vss vss 4 2 1 "cross-coupled nmos, 8 um2"
    M MLNN nmos outn outp vss vss 4 2 1 "same as MLNP"
    M MRP nmos outp fp   vss  vss 8 4 1 "holds outp low until fp falls; 32 um2, as its Vt mismatch reaches the input divided only by the preamplifier's gain of about 16"
    M MRN nmos outn fn   vss  vss 8 4 1 "same as MRP"
}

# Each latch output sees one inverter, in the same state before every
# decision, so the last decision leaves no load difference behind.
section "set-reset latch and output" {
    M MBPN nmos sb   outp vss vss 1 0.45 1 "outp buffer, set input"
    M MBPP pmos sb   outp vdd vdd 2 0.45 1 "twice the nmos"
    M MBNN nmos rb   outn vss vss 1 0.45 1 "outn buffer, reset input"
    M MBNP pmos rb   outn vdd vdd 2 0.45 1 "twice the nmos"
    M MSA  nmos qi   sb   ns1 vss 2 0.45 1 "NAND of sb and qib"
    M MSB  nmos ns1  qib  vss vss 2 0.45 1 "same as MSA"
    M MSC  pmos qi   sb   vdd vdd 2 0.45 1 "one of two in parallel"
    M MSD  pmos qi   qib  vdd vdd 2 0.45 1 "same as MSC"
    M MRA  nmos qib  rb   nr1 vss 2 0.45 1 "NAND of rb and qi"
    M MRB  nmos nr1  qi   vss vss 2 0.45 1 "same as MRA"
    M MRC  pmos qib  rb   vdd vdd 2 0.45 1 "one of two in parallel"
    M MRD  pmos qib  qi   vdd vdd 2 0.45 1 "same as MRC"
    M MON  nmos q    qib  vss vss 2 0.45 1 "output inverter"
    M MOP  pmos q    qib  vdd vdd 4 0.45 1 "twice the nmos"
    M MDN  nmos qd   qi   vss vss 2 0.45 1 "dummy of MON, loads qi as q loads qib"
    M MDP  pmos qd   qi   vdd vdd 4 0.45 1 "dummy of MOP"
}

set devices {}
set index 0
foreach {net load reason} {
    inp 20 "input route" inn 20 "input route" fp 10 "preamplifier output" fn 10 "preamplifier output"
    outp 5 "latch output" outn 5 "latch output" tail 10 "pair source" top 5 "latch tail"
    clk 20 "clock route" clkb 10 "clock line" q 20 "output route" qd 20 "matches q"
} {
    lappend devices P CW$index $net $load $reason
    incr index
}
section "wire loads" $devices

# MOS diffusions from the finger layout: 0.34 um ends, 0.38 um shared strips,
# drains inside where the count allows
proc diffusions {w ng} {
    set finger [expr {double($w) / $ng}]
    if {$ng == 1} {
        set drain_in 0; set drain_end 1; set source_in 0; set source_end 1
    } elseif {$ng % 2 == 0} {
        set drain_in [expr {$ng / 2}]; set drain_end 0
        set source_in [expr {$ng / 2 - 1}]; set source_end 2
    } else {
        set drain_in [expr {($ng - 1) / 2}]; set drain_end 1
        set source_in [expr {($ng - 1) / 2}]; set source_end 1
    }
    set area {{finger inner ends} {expr {$finger * (0.38 * $inner + 0.34 * $ends)}}}
    set perimeter {{finger inner ends} {expr {$inner * (2 * $finger + 0.76) + $ends * (2 * $finger + 0.68)}}}
    list [apply $area $finger $drain_in $drain_end] [apply $area $finger $source_in $source_end] \
        [apply $perimeter $finger $drain_in $drain_end] [apply $perimeter $finger $source_in $source_end]
}

proc number {value} {
    string trimright [string trimright [format %.4f $value] 0] .
}

set out [open [lindex $argv 0] w]
puts $out "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
set y -600
set index 1
foreach {kind name} $ports {
    puts $out "C {$kind.sym} -1500 $y 0 0 {name=p$index lab=$name}"
    incr y 30
    incr index
}
puts $out "T {Clocked comparator, double-tail latch. Written by xschem/comparator.tcl} -1560 -860 0 0 0.30 0.30 {}"

set label 1
proc pin {out x y flip net} {
    puts $out "C {lab_pin.sym} $x $y 0 $flip {name=l$::label sig_type=std_logic lab=$net}"
    incr ::label
}

set x -1200
foreach {title devices} $sections {
    puts $out "T {$title} [expr {$x - 60}] -780 0 0 0.30 0.30 {}"
    set y -700
    set count 0
    while {[llength $devices]} {
        set kind [lindex $devices 0]
        switch $kind {
            M {set size 11}
            C {set size 6}
            P {set size 5}
            default {error "comparator.tcl: unknown device kind $kind"}
        }
        set device [lrange $devices 1 $size-1]
        set devices [lrange $devices $size end]
        set reason [lindex $device end]
        switch $kind {
            M {
                lassign $device name type drain gate source bulk w l ng
                set model sg13_hv_$type
                lassign [diffusions $w $ng] ad as pd ps
                puts $out "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=${l}u w=${w}u ng=$ng m=1 model=$model spiceprefix=X format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps\" ad=[number $ad]p as=[number $as]p pd=[number $pd]u ps=[number $ps]u}"
                # the pmos symbol has its source on top
                if {$type eq "pmos"} {
                    lassign [list $source $drain] top bottom
                } else {
                    lassign [list $drain $source] top bottom
                }
                pin $out [expr {$x + 20}] [expr {$y - 30}] 1 $top
                pin $out [expr {$x + 20}] [expr {$y + 30}] 1 $bottom
                pin $out [expr {$x - 20}] $y 0 $gate
                pin $out [expr {$x + 20}] $y 1 $bulk
            }
            C {
                lassign $device name a b side
                puts $out "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=${side}u l=${side}u m=1 spiceprefix=X}"
                pin $out $x [expr {$y - 30}] 1 $a
                pin $out $x [expr {$y + 30}] 1 $b
            }
            P {
                lassign $device name net load
                puts $out "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=$name model=cparasitic C=${load}f spiceprefix=X}"
                pin $out $x [expr {$y - 30}] 1 $net
                pin $out $x [expr {$y + 30}] 1 vss
            }
        }
        puts $out "T {$reason} [expr {$x - 60}] [expr {$y + 45}] 0 0 0.20 0.20 {}"
        incr y 150
        incr count
        if {$count == 16} {
            set count 0
            set y -700
            incr x 300
        }
    }
    incr x 300
}
close $out
