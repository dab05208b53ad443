# Device tables typed out as xschem schematics, shared by the generators
# xschem/vga.tcl, xschem/offset_dac.tcl and xschem/comparator.tcl. Each
# generator sources this file, lists its sections and calls write_schematic.

# Each section is a title and its devices. A device is
#   M name model drain gate source bulk w l ng reason
#   R name drain source w l bends reason      (rppd, body on vss)
#   C name top bottom side reason             (cap_cmim, square)
#   P name net load reason                    (cparasitic to vss)
set sections {}

proc section {title devices} {
    lappend ::sections $title [uplevel 1 [list subst $devices]]
}

# rppd at tt: heads of 70 Ohm um / w and 257 Ohm a square of leff / (w + 6 nm),
# where leff = (b + 1) l + (1.081 (w + 6 nm) + 0.18 um) b; the segment length
# for a value
proc rppd_length {ohms bends {w 0.5}} {
    set weff [expr {$w + 0.006}]
    set per_um [expr {256.9 / $weff}]
    set heads [expr {70.0 / $w}]
    format %.2f [expr {(($ohms - $heads) / $per_um - (1.081 * $weff + 0.18) * $bends) / ($bends + 1)}]
}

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

proc pin {out x y flip net} {
    puts $out "C {lab_pin.sym} $x $y 0 $flip {name=l$::label sig_type=std_logic lab=$net}"
    incr ::label
}

# The ports in a column, then each section in columns of 16 devices, every
# device with its reason under it
proc write_schematic {path ports title generator} {
    set out [open $path w]
    puts $out "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    set y -600
    set index 1
    foreach {kind name} $ports {
        puts $out "C {$kind.sym} -1500 $y 0 0 {name=p$index lab=$name}"
        incr y 30
        incr index
    }
    puts $out "T {$title. Written by xschem/$generator} -1560 -860 0 0 0.30 0.30 {}"

    set ::label 1

    set x -1200
    foreach {section devices} $::sections {
        puts $out "T {$section} [expr {$x - 60}] -780 0 0 0.30 0.30 {}"
        set y -700
        set count 0
        while {[llength $devices]} {
            set kind [lindex $devices 0]
            switch $kind {
                M {set size 11}
                R {set size 8}
                C {set size 6}
                P {set size 5}
                default {error "$generator: unknown device kind $kind"}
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
                R {
                    lassign $device name a b w l bends
                    puts $out "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=${w}u l=${l}u model=rppd body=vss spiceprefix=X b=$bends m=1}"
                    pin $out $x [expr {$y - 30}] 1 $a
                    pin $out $x [expr {$y + 30}] 1 $b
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
}
