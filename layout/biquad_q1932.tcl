# biquad_q1932 layout. make layout runs it in Magic from the project root.

# MOS: type, total width, length, fingers as drawn. The widths and lengths follow
# spice/biquad_q1932.spice and xschem/ota.sch; the finger split is the layout's.
set mos {
    MIP  n 4320  0.45 144
    MIN  n 4320  0.45 144
    MXP  n 1440  0.45 48
    MXN  n 1440  0.45 48
    MT   n 800   4    40
    MB   n 20    4    1
    MBP  n 20    4    1
    MBC  n 20    4    1
    MCT  n 40    4    2
    MD   n 20    8    4
    MNC  n 5     8    1
    MNP  n 60    1    6
    MNN  n 60    1    6
    MKP  n 70    2    7
    MKN  n 70    2    7
    MC1  n 20    2    2
    MC2  n 20    2    2
    MCO  n 10    2    1
    MSP  p 520   1    52
    MSN  p 520   1    52
    MPB  p 20    1    2
    MPX  p 20    1    2
    MPN  p 20    1    2
    ML1  p 20    1    2
    ML2  p 20    1    2
    MLM  p 20    1    2
    MPC  p 2.5   1    1
    MCP  p 300   0.45 15
    MCN  p 300   0.45 15
    MTP  p 56    4    4
    S1AN n 200   0.45 20
    S1AP p 200   0.4  20
    S2PN n 40    0.45 4
    S2PP p 40    0.4  4
    K1A  n 2     0.45 1
    K2P  n 2     0.45 1
}

# rppd: width, length of one stripe in the schematic, bends
set res {
    R1   2.0 21.84 1
    R2   2.0 37.79 1
    R3   2.0 36.46 1
    RS   0.5 194.5 3
}

# MIM: side of one unit, units in each half, plates {top bottom} of the P half
set mim {
    CS   18    1  {outp vmid}
    C2   69.27 1  {vgp fbn}
    CL   68.26 4  {outp vss}
    CB2  68.79 4  {fbn b2p}
    C1   66.92 12 {xp xn}
    CB1  66.84 52 {xp b1a}
}

# MIM array: columns, rows above and below the channel, slot pitch, and the
# half width of the device area that the rows below the channel keep clear
set columns 14
set rows {8 5}
set slot 72.0
set clear 205

# tables as dicts: name -> fields
proc table {fields rows} {
    set out {}
    foreach [list name {*}$fields] $rows { dict set out $name [lmap f $fields {set $f}] }
    return $out
}
set mos [table {type w l nf} $mos]
set res [table {w l bends} $res]
set mim [table {side count plates} $mim]

# common frame
set out build/layout
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
set top biquad_q1932
file mkdir $out
random seed 1
drc off
crashbackups stop
snap internal
cellname create $top
load $top

proc grid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# A pin is a horizontal piece of metal that a trunk of its net may connect to.
set pins {}
proc pin {net layer x0 y0 x1 y1} {
    rect metal$layer $x0 $y0 $x1 $y1
    lappend ::pins [list $net $layer $x0 $y0 $x1 $y1]
}

# Vias from metal a up to metal b over a box that both metals cover. Each cut
# layer keeps its own margin inside the box, and the landing pads between are
# grown to the minimum area.
proc stack {a b x0 y0 x1 y1} {
    set margin {0 0.06 0.06 0.06 0.06 0.5 0}
    for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
        set grow [expr {$k >= 6 ? 0.0 : max(0, (0.42 - ($x1 - $x0)) / 2)}]
        set lift [expr {$k >= 6 ? 0.0 : max(0, (0.42 - ($y1 - $y0)) / 2)}]
        rect metal$k [expr {$x0 - $grow}] [expr {$y0 - $lift}] [expr {$x1 + $grow}] [expr {$y1 + $lift}]
    }
    for {set k $a} {$k < $b} {incr k} {
        set m [lindex $margin $k]
        set mx [expr {$k < 5 ? min($m, ($x1 - $x0 - 0.2) / 2) : $m}]
        set my [expr {$k < 5 ? min($m, ($y1 - $y0 - 0.2) / 2) : $m}]
        rect via$k [expr {$x0 + $mx}] [expr {$y0 + $my}] [expr {$x1 - $mx}] [expr {$y1 - $my}]
    }
}

# Vertical metal (and the pads that stacks leave on M2 and M4) of two nets
# must never come close.
set trunks {}
proc claim {net layer x0 y0 x1 y1} {
    set gap [expr {$layer == 7 ? 1.99 : 0.59}]
    foreach t $::trunks {
        lassign $t n l tx0 ty0 tx1 ty1
        if {$n ne $net && $l == $layer && $tx0 < $x1 + $gap && $tx1 > $x0 - $gap && $ty0 < $y1 + $gap && $ty1 > $y0 - $gap} {
            error "$net on metal$layer at x $x0 runs into $n"
        }
    }
    lappend ::trunks [list $net $layer $x0 $y0 $x1 $y1]
}

# A vertical trunk at x joins every pin of its net that spans it, on the
# layers that it may reach, and runs between the lowest and the highest of them.
# Options: width, layer, reach (pin layers), from and to (a window in y), patch
# (the longest via field along one crossing).
proc trunk {net x args} {
    set o [dict merge {width 1.0 layer 4 reach {1 2 3 5 6} from -1e9 to 1e9 patch 1e9} $args]
    set layer [dict get $o layer]
    set x0 [expr {$x - [dict get $o width] / 2.0}]
    set x1 [expr {$x + [dict get $o width] / 2.0}]
    set hits {}
    foreach p $::pins {
        lassign $p n l px0 py0 px1 py1
        if {$n eq $net && $l in [dict get $o reach] && $px0 <= $x0 && $px1 >= $x1
            && $py0 >= [dict get $o from] && $py1 <= [dict get $o to]} { lappend hits $p }
    }
    if {[llength $hits] < 2} { error "trunk $net at x $x meets [llength $hits] pins" }
    set y0 [tcl::mathfunc::min {*}[lmap p $hits {lindex $p 3}]]
    set y1 [tcl::mathfunc::max {*}[lmap p $hits {lindex $p 5}]]

    claim $net $layer $x0 $y0 $x1 $y1
    rect metal$layer $x0 $y0 $x1 $y1
    foreach p $hits {
        lassign $p n l px0 py0 px1 py1
        # A long crossing takes its vias in a patch at its middle.
        set patch [dict get $o patch]
        if {$py1 - $py0 > $patch} {
            set mid [expr {($py0 + $py1) / 2.0}]
            set py0 [expr {$mid - $patch / 2.0}]
            set py1 [expr {$mid + $patch / 2.0}]
        }
        set lo [expr {min($l, $layer)}]
        set hi [expr {max($l, $layer)}]
        if {$lo < 4 && $hi > 4} { claim $net 4 $x0 $py0 $x1 $py1 }
        if {$lo < 2 && $hi > 2} { claim $net 2 $x0 $py0 $x1 $py1 }
        if {$lo < $hi} { stack $lo $hi $x0 $py0 $x1 $py1 }
        if {[info exists ::bus($net)] && $l == 3 && [list $py0 $py1] eq $::bus($net)} { lappend ::landings($net) $x0 $x1 }
    }
    return [list $x0 $y0 $x1 $y1]
}

proc label_port {net layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $net c metal$layer
}

# Kit devices, each parameter set drawn once.
proc device {kind args} {
    set key [list $kind {*}$args]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
        load $::top
    }
    return $::cells($key)
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

# ---------------------------------------------------------------- MOS rows
# Units of one row stand side by side with their fingers centred on y. Each
# unit is {device gate drain source fingers}; device "-" is a dummy whose gate,
# drain and source are all on its source net. The source/drain columns reach
# the M3 straps of their nets through via2; gates reach the M2 lines above
# (top) or below (bottom) the row. Ties run along both edges.
# Returns the row's top edge.
proc mos_row {type width length ybase units straps top bottom xl xr {body ""}} {
    set pitch [expr {$length + 0.38}]
    if {$body eq ""} { set body [expr {$type eq "n" ? "vss" : "vdd"}] }
    set kind [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set half [expr {$width / 2.0}]
    set y [expr {$ybase + 2.0 + [llength $bottom] * 0.9 + 0.5 + $half}]

    set total 0
    foreach u $units { set total [expr {$total + [lindex $u 4] * $pitch + 0.84}] }
    set x [expr {($xl + $xr - $total) / 2.0}]
    if {$total > $xr - $xl} { error "a row of [expr {$total}] um does not fit in [expr {$xr - $xl}] um" }

    # straps
    set count [llength $straps]
    set step [expr {($width - 0.6 + 0.4) / $count}]
    set rails {}
    set i 0
    foreach net $straps {
        set s0 [expr {$y - $half + 0.3 + $i * $step}]
        set s1 [expr {$s0 + $step - 0.4}]
        pin $net 3 $xl $s0 $xr $s1
        lappend rails [list $net $s0 $s1]
        incr i
    }

    # gate lines
    set lines {}
    set i 0
    foreach net $top {
        set l0 [expr {$y + $half + 0.4 + $i * 0.9}]
        pin $net 2 $xl $l0 $xr [expr {$l0 + 0.5}]
        lappend lines [list top $net $l0 [expr {$l0 + 0.5}]]
        incr i
    }
    set i 0
    foreach net $bottom {
        set l1 [expr {$y - $half - 0.4 - $i * 0.9}]
        pin $net 2 $xl [expr {$l1 - 0.5}] $xr $l1
        lappend lines [list bottom $net [expr {$l1 - 0.5}] $l1]
        incr i
    }

    foreach u $units {
        lassign $u name gate drain source nf
        set w [expr {$nf * $pitch + 0.84}]
        set cx [expr {$x + $w / 2.0}]
        place [device $kind w $width l $length nf $nf conn_gates 1 viagate 0] $cx $y
        set bx0 [expr {$cx - $nf * $pitch / 2.0}]
        set bx1 [expr {$cx + $nf * $pitch / 2.0}]
        for {set c 0} {$c <= $nf} {incr c} {
            set cxc [expr {$bx0 + $c * $pitch}]
            set net [expr {($c % 2 == 0 || $name eq "-") ? $source : $drain}]
            foreach r $rails {
                lassign $r rnet s0 s1
                if {$rnet eq $net} { rect via2 [expr {$cxc - 0.1}] [expr {$s0 + 0.05}] [expr {$cxc + 0.1}] [expr {$s1 - 0.05}] }
            }
        }
        if {$name eq "-"} {
            rect metal1 [expr {$bx0 - 0.15}] [expr {$y + $half - 0.5}] [expr {$bx1 + 0.15}] [expr {$y + $half + 0.3}]
        } else {
            set joined 0
            foreach line $lines {
                lassign $line side net l0 l1
                if {$net ne $gate} continue
                if {$side eq "top"} {
                    rect metal1 [expr {$bx0 + 0.1}] [expr {$y + $half + 0.14}] [expr {$bx1 - 0.1}] $l1
                } else {
                    rect metal1 [expr {$bx0 + 0.1}] $l0 [expr {$bx1 - 0.1}] [expr {$y - $half - 0.14}]
                }
                rect via1 [expr {$bx0 + 0.16}] [expr {$l0 + 0.06}] [expr {$bx1 - 0.16}] [expr {$l1 - 0.06}]
                incr joined
            }
            if {!$joined} { error "no gate line for $name ($gate)" }
        }
        set x [expr {$x + $w}]
    }

    # ties along both edges
    set t1 [expr {$y + $half + 0.4 + [llength $top] * 0.9 + 0.5}]
    set t0 [expr {$y - $half - 0.4 - [llength $bottom] * 0.9 - 0.5 - 0.8}]
    set diff [expr {$type eq "n" ? "psd" : "nsd"}]
    set contact [expr {$type eq "n" ? "psc" : "nsc"}]
    foreach ty [list $t0 $t1] {
        rect $diff $xl $ty $xr [expr {$ty + 0.8}]
        rect $contact [expr {$xl + 0.15}] [expr {$ty + 0.15}] [expr {$xr - 0.15}] [expr {$ty + 0.65}]
        pin $body 1 [expr {$xl + 0.15}] [expr {$ty + 0.15}] [expr {$xr - 0.15}] [expr {$ty + 0.65}]
    }
    if {$type eq "p"} { rect nwell [expr {$xl - 0.7}] [expr {$t0 - 0.7}] [expr {$xr + 0.7}] [expr {$t1 + 1.5}] }
    return [expr {$t1 + 0.8}]
}

# A number of fingers split into parts that differ by one at most.
proc sizes {total parts} {
    set out {}
    for {set i 0} {$i < $parts} {incr i} {
        lappend out [expr {($total * ($i + 1)) / $parts - ($total * $i) / $parts}]
    }
    return $out
}

# One device as a single unit of a row
proc unit {name gate drain source} { list $name $gate $drain $source [lindex [dict get $::mos $name] 3] }

# Finger width and length of a row, checked against every device in it.
proc finger {args} {
    set first ""
    foreach name $args {
        lassign [dict get $::mos $name] type w l nf
        set size [list [expr {$w / double($nf)}] $l]
        if {$first ne "" && (abs([lindex $size 0] - [lindex $first 0]) > 1e-6 || $l != [lindex $first 1])} {
            error "$name has fingers of $size um, not $first"
        }
        set first $size
    }
    return $first
}

# ---------------------------------------------------------------- resistors
# Stripes of one rppd array, left to right, each owned by a resistor or "-" for
# a dummy. A resistor's stripes are joined in series, first at the far end, then
# at the near end, so both ends of a resistor with an odd number of bends are on
# the near side (top or bottom). ends: {owner {first second} ...}. Each bend of
# the schematic becomes a metal link, and every stripe is longer by the length
# that keeps the model's resistance (two stripe heads replace one bend).
# Returns the array's box.
proc res_array {name order ends x y side} {
    lassign [dict get $::res $name] w l bends
    set weff [expr {$w + 0.006}]
    set extra [expr {$bends * (2 / 1.85 * $weff + 0.18 - 2 * 35e-6 / ($w * 1e-6) * $weff / 260.0) / ($bends + 1)}]
    set stripe [grid [expr {$l + $extra}]]
    place [device rppd w $w l $stripe nx [llength $order] bar 0] $x $y
    set pitch [expr {$w + 0.48}]
    set x0 [expr {$x - ([llength $order] - 1) * $pitch / 2.0}]
    set hw [expr {$w / 2.0 - 0.07}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    # head boxes: near and far end, as {y0 y1}
    set inner [expr {$stripe / 2.0 + 0.055}]
    set near [lsort -real [list [expr {$y + $sign * $inner}] [expr {$y + $sign * ($inner + 0.37)}]]]
    set far [lsort -real [list [expr {$y - $sign * $inner}] [expr {$y - $sign * ($inner + 0.37)}]]]

    # The guard ring is the array's substrate tie; its M1 is widened to take vias.
    set rx [expr {([llength $order] - 1) * $pitch / 2.0 + $w / 2.0 + 0.71}]
    set ring [expr {$stripe / 2.0 + 0.84}]
    pin vss 1 [expr {$x - $rx}] [expr {$y - $ring - 0.62}] [expr {$x + $rx}] [expr {$y - $ring}]
    pin vss 1 [expr {$x - $rx}] [expr {$y + $ring}] [expr {$x + $rx}] [expr {$y + $ring + 0.62}]

    # Narrow heads fall short of the M2 minimum area, so every head pad grows outwards.
    set heads {}
    set i 0
    foreach owner $order {
        set hx [expr {$x0 + $i * $pitch}]
        dict lappend heads $owner $hx
        foreach h [list $near $far] {
            lassign $h h0 h1
            set out [expr {$h0 > $y ? 0 : 0.1}]
            rect metal2 [expr {$hx - $hw}] [expr {$h0 - $out}] [expr {$hx + $hw}] [expr {$h1 + 0.1 - $out}]
        }
        incr i
    }
    dict for {owner xs} $heads {
        if {$owner eq "-"} {
            foreach hx $xs {
                pin vss 2 [expr {$hx - $hw}] [lindex $near 0] [expr {$hx + $hw}] [lindex $near 1]
                pin vss 2 [expr {$hx - $hw}] [lindex $far 0] [expr {$hx + $hw}] [lindex $far 1]
                trunk vss $hx width [expr {$w > 1 ? 1.0 : 0.3}] reach {1 2} from [expr {$y - $ring - 1}] to [expr {$y + $ring + 1}]
            }
            continue
        }
        for {set k 0} {$k < [llength $xs] - 1} {incr k} {
            set a [lindex $xs $k]
            set b [lindex $xs [expr {$k + 1}]]
            lassign [expr {$k % 2 == 0 ? $far : $near}] h0 h1
            if {$b - $a < $pitch + 0.01} {
                rect metal2 [expr {$a - $hw}] $h0 [expr {$b + $hw}] $h1
            } else {
                stack 2 3 [expr {$a - $hw}] $h0 [expr {$a + $hw}] $h1
                stack 2 3 [expr {$b - $hw}] $h0 [expr {$b + $hw}] $h1
                rect metal3 [expr {$a - $hw}] $h0 [expr {$b + $hw}] $h1
            }
        }
        lassign [dict get $ends $owner] first second
        set a [lindex $xs 0]
        set b [lindex $xs end]
        pin $first 2 [expr {$a - $hw}] [lindex $near 0] [expr {$a + $hw}] [lindex $near 1]
        pin $second 2 [expr {$b - $hw}] [lindex $near 0] [expr {$b + $hw}] [lindex $near 1]
    }
    return [list [expr {$x - $rx}] [expr {$y - $ring - 0.62}] [expr {$x + $rx}] [expr {$y + $ring + 0.62}]]
}

# x of stripe i of an array of count stripes placed at x
proc stripe_x {name count x i} {
    set pitch [expr {[lindex [dict get $::res $name] 0] + 0.48}]
    expr {$x + ($i - ($count - 1) / 2.0) * $pitch}
}

# ---------------------------------------------------------------- OTA
# Rows from the bottom: NMOS mirrors, CMFB pair and sinks, cascodes, the input
# pair in two rows (ABBA over BAAB), then the PMOS rows in one NWell.
proc ota {cx ybase} {
    set xl [expr {$cx - 103}]
    set xr [expr {$cx + 103}]
    set y $ybase
    set fw [finger MT MB MBP MBC MCT]
    set y [mos_row n {*}$fw $y [list [unit MBP ib pb vss] [unit MB ib ib vss] [unit MT ib tail vss] \
        [unit MBC ib pcas vss] [unit MCT ib ctail vss]] \
        {vss tail ib pb pcas ctail tail vss} {ib} {ib} $xl $xr]

    set fw [finger MD MNC]
    set y [mos_row n {*}$fw $y [list [unit MD ncin ncin tail] [unit MNC ncas ncas vss]] \
        {ncin tail ncas vss} {ncin} {ncas} $xl $xr]

    set fw [finger MKP MKN MC1 MC2 MCO]
    set y [mos_row n {*}$fw $y [list {*}[pair MKP {cmi sinkp vss} MKN {cmi sinkn vss} 4] \
        {*}[pair MC1 {vmid cda ctail} MC2 {vcm cdb ctail} 4] [unit MCO cmo cmo vss]] \
        {vss sinkp sinkn ctail cda cdb cmo} {cmi vmid} {vcm cmo} $xl $xr]

    set fw [finger MNP MNN]
    set y [mos_row n {*}$fw $y [pair MNP {ncas outp sinkp} MNN {ncas outn sinkn} 4] \
        {outp sinkp outn sinkn} {ncas} {ncas} $xl $xr]

    set fw [finger MXP MXN]
    set y [mos_row n {*}$fw $y [pair MXP {ncin foldn dinp} MXN {ncin foldp dinn} 8] \
        {dinp foldn dinn foldp dinp foldn dinn foldp} {ncin} {ncin} $xl $xr]

    set fw [finger MIP MIN]
    set dummy {- tail tail tail 2}
    set half [expr {[lindex [dict get $::mos MIP] 3] / 2}]
    set nets {MIP {vgp dinp tail} MIN {vgn dinn tail}}
    foreach {a b} {MIP MIN MIN MIP} {
        set units [list $dummy {*}[pair $a [dict get $nets $a] $b [dict get $nets $b] 8 $half] $dummy]
        set y [mos_row n {*}$fw $y $units {dinp tail dinn dinp tail dinn} {vgp} {vgn} $xl $xr]
    }

    set y [expr {$y + 2.0}]
    set fw [finger MCP MCN]
    set y [mos_row p {*}$fw $y [pair MCP {pcas outp foldp} MCN {pcas outn foldn} 10] \
        {foldp outp foldn outn foldp outp foldn outn} {pcas} {pcas} $xl $xr]

    set fw [finger MSP MSN]
    set y [mos_row p {*}$fw $y [pair MSP {pb foldp vdd} MSN {pb foldn vdd} 8] \
        {vdd foldp foldn vdd} {pb} {pb} $xl $xr]

    set fw [finger MPB MPX MPN ML1 ML2 MLM]
    set y [mos_row p {*}$fw $y [list [unit MPB pb pb vdd] [unit MPX pb ncin vdd] [unit MPN pb ncas vdd] \
        [unit ML1 cda cda vdd] [unit MLM cda cmo vdd] [unit ML2 cdb cdb vdd]] \
        {vdd pb ncin ncas cda cmo cdb} {pb} {cda cdb} $xl $xr]

    set fw [finger MPC]
    set y [mos_row p {*}$fw $y [list [unit MPC pcas pcas vdd]] {vdd pcas} {pcas} {pcas} $xl $xr]

    # nets that stay inside the OTA, P half left of the middle
    foreach {net x w} {tail 0 3 dinp -5 2 dinn 5 2 foldn -10 2 foldp 10 2 sinkp -15 2 sinkn 15 2
        ncin -20 1 ncas 20 1 pb -25 1 pcas 25 1 cda -30 1 cdb 30 1 ctail 35 1} {
        trunk $net [expr {$cx + $x}] width $w
    }
    return $y
}

# Two matched devices in count units, ABBA ABBA..., nets {gate drain source}.
# fingers: of each device in this row (default: all of it).
proc pair {a anets b bnets count {fingers ""}} {
    if {$fingers eq ""} { set fingers [lindex [dict get $::mos $a] 3] }
    set left [dict create $a [sizes $fingers [expr {$count / 2}]] $b [sizes $fingers [expr {$count / 2}]]]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        set first [expr {$i % 4 == 0 || $i % 4 == 3}]
        set n [expr {$first ? $a : $b}]
        set nets [expr {$first ? $anets : $bnets}]
        set list [dict get $left $n]
        lappend units [list $n {*}$nets [lindex $list 0]]
        dict set left $n [lrange $list 1 end]
    }
    return $units
}

# ---------------------------------------------------------------- block
# The P half is drawn on the left and the N half, its mirror image, on the right.
set swap {xp xn xn xp b1a b1b b1b b1a b2p b2n b2n b2p vgp vgn vgn vgp fbn fbp fbp fbn
    outp outn outn outp inp inn inn inp}
proc half {side text} { expr {$side eq "P" ? $text : [string map $::swap $text]} }

# tune PMOS of one half, in its own NWell on vgp (vgn), beside the other half's
proc tune {side ybase} {
    set xl [expr {$side eq "P" ? -103 : 3}]
    set xr [expr {$side eq "P" ? -3 : 103}]
    mos_row p {*}[finger MTP] $ybase [list [half $side [unit MTP vtune xp vgp]]] \
        [half $side {xp vgp}] {vtune} {vtune} $xl $xr [half $side vgp]
}

# bank switches and keepers of one half
proc side {side ybase} {
    set sign [expr {$side eq "P" ? -1 : 1}]
    set xl [expr {$sign < 0 ? -195 : 125}]
    set xr [expr {$sign < 0 ? -125 : 195}]
    set y $ybase
    set y [mos_row n {*}[finger K1A K2P] $y [list [half $side [unit K1A sel b1a xp]]] [half $side {b1a xp}] \
        {sel} {sel} $xl $xr]
    set y [mos_row n {*}[finger K1A K2P] $y [list [half $side [unit K2P sel b2p fbn]]] [half $side {b2p fbn}] \
        {sel} {sel} $xl $xr]
    set y [mos_row n {*}[finger S1AN S2PN] $y [half $side [list [unit S1AN sel_b b1a xn] [unit S2PN sel_b b2p vgp]]] \
        [half $side {b1a xn b2p vgp}] {sel_b} {sel_b} $xl $xr]
    set y [expr {$y + 1.5}]
    set y [mos_row p {*}[finger S1AP S2PP] $y [half $side [list [unit S1AP sel b1a xn] [unit S2PP sel b2p vgp]]] \
        [half $side {b1a xn b2p vgp}] {sel} {sel} $xl $xr]
    return $y
}

# A net leaves the device area on M4, changes to M2 at the handoff pad and
# climbs to its bus in the channel, where M2 meets no other vertical metal.
proc riser {net x {width 1.0} {from -1e9}} {
    pin $net 3 [expr {$x - $width / 2.0 - 0.1}] $::handoff [expr {$x + $width / 2.0 + 0.1}] [expr {$::handoff + 1.0}]
    trunk $net $x width $width reach {1 2 3 5} from $from to [expr {$::handoff + 1.0}]
    trunk $net $x width $width layer 2 reach {3} from $::handoff
}

# ---------------------------------------------------------------- MIM cells
proc mim_cell {side} {
    if {$side <= 30} { return [device cap_cmim w $side l $side] }
    set name mim_[string map {. p} $side]
    if {![info exists ::cells($name)]} {
        exec klayout -zz -rd side=$side -rd name=$name -rd out=$::out/$name.gds -r layout/cmim_unit.py
        gds readonly true
        gds read $::out/$name.gds
        load $::top
        set ::cells($name) $name
    }
    return $name
}

# ---------------------------------------------------------------- floorplan
# OTA in the middle with the tune PMOS pair below it and the rppd arrays above
# it, switches and keepers at the sides, the channel of buses across the block,
# the MIM array on top.
set ota_top [ota 0 0]
set rs_box [res_array RS {- P N N P P N N P -} {P {outp vmid} N {outn vmid}} -115 [expr {$ota_top / 2}] top]

set rbase [expr {$ota_top + 4}]
set rtops {}
foreach name {R1 R2 R3} x {-20 0 20} ends {{P {inp xp} N {inn xn}} {P {fbn xp} N {fbp xn}} {P {xp vgp} N {xn vgn}}} {
    set stripe [lindex [dict get $res $name] 1]
    set box [res_array $name {- P N N P -} $ends $x [expr {$rbase + $stripe / 2 + 3}] top]
    lappend rtops [lindex $box 3]
    set rbox($name) $box
}
set side_top [side P [expr {$ota_top - 40}]]
side N [expr {$ota_top - 40}]
tune P -28
tune N -28
set handoff [expr {max($side_top, [tcl::mathfunc::max {*}$rtops]) + 3}]

# channel: one M3 bus for each net, across the block
set width [expr {$columns * $slot}]
set bx0 [expr {-$width / 2}]
set bx1 [expr {$width / 2}]
set buses {
    vss 4  vdd 3  ib 2.5  cmi 2.5  cmo 2.5  vcm 2.5  vtune 2.5  sel 2.5  sel_b 2.5
    inp 2.5  inn 2.5  vmid 2.5  outp 2.5  outn 2.5  vgp 2.5  vgn 2.5  fbn 2.5  fbp 2.5
    b2p 2.5  b2n 2.5  xp 3  xn 3  b1a 4  b1b 4
}
set chan0 [expr {$handoff + 3}]
set y $chan0
foreach {net h} $buses {
    pin $net 3 $bx0 $y $bx1 [expr {$y + $h}]
    set bus($net) [list $y [expr {$y + $h}]]
    set y [expr {$y + $h + 1.0}]
}
set chan1 $y

# risers: OTA, CMFB resistors, the three rppd arrays, both sides
foreach {net x w} {outp -42 2 outn 42 2 vgp -48 1 vgn 48 1 ib -54 1 cmo 54 1 cmi -60 1 vcm 60 1
    vmid -66 1 vss -76 3 vss 76 3 vdd -86 3 vdd 86 3} {
    riser $net $x $w
}
foreach i {0 1 2 7 8} net {vss outp outn vmid vmid} { riser $net [stripe_x RS 10 -115 $i] 0.3 [lindex $rs_box 1] }
foreach name {R1 R2 R3} x {-20 0 20} {
    lassign [dict get {R1 {inp xp inn xn} R2 {fbn xp fbp xn} R3 {xp vgp xn vgn}} $name] p1 p2 n1 n2
    foreach i {0 1 2 3 4} net [list vss $p1 $n1 $n2 $p2] {
        riser $net [stripe_x $name 6 $x $i] 1.0 [lindex $rbox($name) 1]
    }
}
foreach side {P N} sign {-1 1} {
    foreach {net x w} {xn 192 2 xp 186 1 b1a 180 2 b2p 174 1 vgp 168 1 fbn 162 1 sel 156 1
        sel_b 150 1 vdd 144 1 vss 138 1} {
        riser [half $side $net] [expr {$sign * $x}] $w
    }
    # the tune PMOS climbs past the OTA, outside its own trunks
    foreach {net x} {xp 101 vgp 98 vtune 95} {
        riser [half $side $net] [expr {$sign * $x}]
    }
}

# MIM array: P columns are the even ones, each mirrored by an odd N column.
# Rows above the channel span the block; rows below it fill the outer columns
# beside the devices. Slots are taken nearest the channel and the middle first.
proc column_x {c} { expr {($c - ($::columns - 1) / 2.0) * $::slot} }
set pcols {}
for {set c 0} {$c < $columns} {incr c 2} { lappend pcols [list [expr {abs([column_x $c])}] $c] }
set pcols [lmap entry [lsort -real -index 0 $pcols] {lindex $entry 1}]
lassign $rows above below
set slots {}
for {set k 0} {$k < max($above, $below)} {incr k} {
    if {$k < $above} { foreach c $pcols { lappend slots [list $k $c] } }
    if {$k < $below} {
        foreach c $pcols { if {abs([column_x $c]) - $slot / 2 >= $clear} { lappend slots [list [expr {-$k - 1}] $c] } }
    }
}
set array0 [expr {$chan1 + 4}]
set array1 [expr {$chan0 - 4}]
set used 0
dict for {name entry} $mim {
    lassign $entry side count plates
    set cell [mim_cell $side]
    for {set k 0} {$k < $count} {incr k} {
        if {$used >= [llength $slots]} { error "the MIM array has no slot left for $name" }
        lassign [lindex $slots $used] r c
        incr used
        foreach half {P N} col [list $c [expr {$columns - 1 - $c}]] {
            lassign [half $half $plates] upper lower
            set xc [column_x $col]
            set yc [expr {$r >= 0 ? $array0 + ($r + 0.5) * $slot : $array1 + ($r + 0.5) * $slot}]
            set group $col,[expr {$r >= 0 ? "up" : "down"}]
            if {$side <= 30} { place $cell $xc $yc } else { place $cell [expr {$xc - $side / 2}] [expr {$yc - $side / 2}] }
            set a [expr {$side / 2 + 0.6}]
            set t [expr {$side / 2 - 0.22}]
            pin $lower 5 [expr {$xc - $a}] [expr {$yc - $a}] [expr {$xc + $a}] [expr {$yc + $a}]
            pin $upper 6 [expr {$xc - $t}] [expr {$yc - $t}] [expr {$xc + $t}] [expr {$yc + $t}]
            if {$side <= 30} { set centre($col,$upper) 1 }
            if {![info exists tops($col)] || $upper ni $tops($col)} { lappend tops($col) $upper }
            if {![info exists bottoms($col)] || $lower ni $bottoms($col)} { lappend bottoms($col) $lower }
            dict lappend uppers $group $upper
            dict lappend lowers $group $lower
        }
    }
}

# tracks: top plates on TopMetal2 at the column's outer side, bottom plates on
# M4 under the units; a net keeps its place in the column on both sides of the
# channel. A small unit sits in the middle of its slot, where the first M4 track
# and a TopMetal2 track near the middle reach it; it is placed first, so its
# bottom plate takes the first M4 track.
dict for {group nets} $uppers {
    lassign [split $group ,] col part
    set xc [column_x $col]
    set sign [expr {$col % 2 == 0 ? -1 : 1}]
    set window [expr {$part eq "up" ? [list from $chan0] : [list to $chan1]}]
    set i 0
    foreach net $tops($col) {
        if {[info exists centre($col,$net)]} {
            set x [expr {$xc + $sign * 3}]
        } else {
            set x [expr {$xc + $sign * (29 - 6.8 * $i)}]
            incr i
        }
        if {$net in $nets} { trunk $net $x width 4.8 layer 7 reach {3 6} {*}$window }
    }
    set i 0
    foreach net $bottoms($col) {
        set x [expr {$xc - $sign * (5 + 5 * $i)}]
        incr i
        if {$net in [dict get $lowers $group]} { trunk $net $x width 4 layer 4 reach {3 5} patch 8 {*}$window }
    }
}

# Each bus is cut back to the trunks that land on it, and a port is labelled
# at the left end of its bus.
foreach {net h} $buses {
    lassign $bus($net) y0 y1
    set left [expr {[tcl::mathfunc::min {*}$landings($net)] - 1}]
    set right [expr {[tcl::mathfunc::max {*}$landings($net)] + 1}]
    box values [grid $bx0] [grid $y0] [grid $left] [grid $y1]
    erase metal3
    box values [grid $right] [grid $y0] [grid $bx1] [grid $y1]
    erase metal3
    if {$net in {inp inn outp outn fbp fbn cmo cmi vcm ib vtune sel sel_b vdd vss}} {
        label_port $net 3 $left $y0 [expr {$left + 2}] $y1
    }
}

gds write $out/${top}_magic.gds
exec klayout -zz -rd source=$out/${top}_magic.gds -rd target=$out/$top.gds -rd top=$top -r layout/extblock.py
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "%s: %.1f x %.1f um, %d MIM units in each half" $top [expr {$x1 - $x0}] [expr {$y1 - $y0}] $used]
quit -noprompt
