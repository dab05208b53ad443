# Block runs of the behavioural model and its decks

namespace eval model {
    variable stages {1 biquad_q1932 2 biquad_q0707 3 biquad_q0518}
    variable vga {4 vga}
}

# A deck of the blocks alone: header, cells, supply, reference and bias cell.
# Its operating point is solved once in a deck of its own and given to the
# real deck as .nodeset: every analysis solves its operating point again, and
# with the VGA's two-stage OTA a later one could fail in every stepping method
# and leave the AC runs on no operating point at all.
proc model::block_deck {name body control} {
    set text "* $name\n[bench::header $bench::temp]\n.include $::env(SIGNOFF_NETLIST)\n"
    append text ".param vdd=$bench::vdd vref=$bench::vref\n"
    append text "Vdd vdd 0 {vdd}\nVref vref 0 {vref}\nXbias vref vcm ib1 ib2 ib3 ib4 ib5 bl bl vdd 0 bias\n"
    append text $body \n
    set nodes [file join $bench::dir ${name}_nodes.txt]
    write_deck ${name}_start "$text.control\nop\nprint all > $nodes\necho bench_done\n.endc\n.end\n"
    bench::run ${name}_start
    set nodesets [gazalf::nodesets [bench::read_file $nodes] 20]
    write_deck $name "$text[join $nodesets \n]\n.control\n${control}echo bench_done\n.endc\n.end\n"
    bench::run $name
}

proc model::write_deck {name text} {
    set f [open [file join $bench::dir $name.sp] w]
    puts $f $text
    close $f
}

proc model::load {name {pattern AC*}} {
    gazalf::raw_plot [gazalf::raw_read [file join $bench::dir $name.raw]] $pattern
}

proc model::real_axis {plot name} {
    lmap value [gazalf::vec $plot $name] {lindex $value 0}
}

# The design's stages, as written in spice/
proc model::design {} {
    variable stages
    set text {}
    foreach {stage cell} $stages {
        append text [bench::read_file [file join $bench::root spice $cell.spice]] \n
    }
    gazalf::spice_subckts $text
}

# Each OTA alone at the bias of its stage, with its inputs and outputs held at
# the common mode through 1 GH. The outputs are shorted through 1 F for gm and
# the input capacitance, then driven +-0.5 V for rout and cout. Returns one
# card a stage.
#
# The VGA's OTA is drawn inside its cell, so the whole cell is run, setting 0,
# with its summing nodes as the OTA's inputs. Its input and feedback ends are
# driven with the summing node's own signal through 1 F, so that Rin, Rf and
# CF carry no signal current and only the OTA's input is measured. At DC the
# feedback ends sit on the outputs and the input ends on 1.65 V, as stage 3
# holds them in the filter: with the input ends on the outputs too, the
# two-stage OTA's operating point failed in every stepping method.
proc model::ota_cards {} {
    variable stages
    variable vga
    set body "Vsp sp 0 DC 0 AC 0.5\nVsn sn 0 DC 0 AC -0.5\n"
    set currents {}
    set control "op\n"
    foreach {stage cell} [concat $stages $vga] {
        if {$cell eq "vga"} {
            append body "Xota$stage rp$stage rn$stage op$stage on$stage fp$stage fn$stage cm$stage cm$stage cf$stage cf$stage vcm ib5"
            append body " ip$stage in$stage 0 0 0 vdd 0 vga\n"
            append body "Vcm$stage cm_in$stage 0 1.65\n"
            append body "Lrp$stage cm_in$stage rp$stage 1g\nLrn$stage cm_in$stage rn$stage 1g\n"
            append body "Lfp$stage op$stage fp$stage 1g\nLfn$stage on$stage fn$stage 1g\n"
            append body "Crp$stage rp$stage sp 1\nCfn$stage fn$stage sp 1\n"
            append body "Crn$stage rn$stage sn 1\nCfp$stage fp$stage sn 1\n"
        } else {
            append body "Xota$stage ip$stage in$stage op$stage on$stage cm$stage cm$stage vcm ib$stage vdd 0 ota\n"
            append body "Lfp$stage on$stage ip$stage 1g\nLfn$stage op$stage in$stage 1g\n"
        }
        append body "Cip$stage ip$stage sip$stage 1\nVip$stage sip$stage sp 0\n"
        append body "Cin$stage in$stage sin$stage 1\nVin$stage sin$stage sn 0\n"
        append body "Cop$stage op$stage sop$stage 1\nVop$stage sop$stage 0 DC 0 AC 0\n"
        append body "Con$stage on$stage son$stage 1\nVon$stage son$stage 0 DC 0 AC 0\n"
        lappend currents i(vip$stage) i(vop$stage) i(von$stage)
        append control "print v(op$stage) v(on$stage)\n"
    }
    append control "ac dec 20 100 10g\nwrite [file join $bench::dir ota_gm.raw] [join $currents]\n"
    append control "alter vsp acmag=0\nalter vsn acmag=0\n"
    foreach {stage cell} [concat $stages $vga] {
        append control "alter vop$stage acmag=0.5\nalter von$stage acmag=0.5\nalter von$stage acphase=180\n"
    }
    append control "ac dec 20 100 10g\nwrite [file join $bench::dir ota_rout.raw] [join $currents]\n"
    block_deck ota $body $control

    set log [bench::read_file [file join $bench::dir ota.log]]
    set gm_run [load ota_gm]
    set rout_run [load ota_rout]
    set freqs [real_axis $gm_run frequency]
    set cards {}
    foreach {stage cell} [concat $stages $vga] {
        set gm_f [gazalf::csub_list [gazalf::vec $gm_run i(vop$stage)] [gazalf::vec $gm_run i(von$stage)]]
        set gm [gazalf::cre [lindex $gm_f 0]]
        set fnd [gazalf::pole_hz $freqs $gm_f]
        # the sense source carries the input current from its minus end
        set yin [lmap z [gazalf::vec $gm_run i(vip$stage)] {gazalf::cmul $z {-1.0 0.0}}]
        lassign [gazalf::admittance_gc $freqs $yin 1e6] - cin
        # each side is driven with 0.5 V, so its admittance is -2 i
        set yout [lmap z [gazalf::vec $rout_run i(vop$stage)] {gazalf::cmul $z {-2.0 0.0}}]
        lassign [gazalf::admittance_gc $freqs $yout 1e6] gout cout
        if {![regexp -line "^v\\(op$stage\\) = (\\S+)" $log -> outp]
                || ![regexp -line "^v\\(on$stage\\) = (\\S+)" $log -> outn]} {
            error "model: no output common mode of OTA $stage in ota.log"
        }
        set vocm [expr {($outp + $outn) / 2.0}]
        set rout [expr {1.0 / $gout}]
        gazalf::figure ota${stage}_gm_transistors_ms [expr {$gm * 1e3}]
        gazalf::figure ota${stage}_rout_transistors_kohm [expr {$rout * 1e-3}]
        gazalf::figure ota${stage}_fnd_transistors_mhz [expr {$fnd * 1e-6}]
        lappend cards ".model ${cell}_ota gazalf_ota gm=$gm rout=$rout fnd=$fnd cin=$cin cout=$cout vocm=$vocm"
    }
    return $cards
}

# The servo's gate voltage at every code, with the DAC and bias cell. Returns
# the card and the source-gate voltages of codes 0 and 15.
proc model::gate_card {} {
    set body ".param code=8\n"
    append body ".param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}\n"
    append body ".param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}\n"
    foreach bit {3 2 1 0} {
        append body "Vc$bit c${bit}_s 0 {bit$bit*vdd}\nRc$bit c${bit}_s code$bit 1k\n"
    }
    append body "Xdac vref code3 code2 code1 code0 vtap vdd 0 tune_dac\n"
    append body "Xservo vtap vcm ib4 vtune so so vo vo lo lo vdd 0 tune_servo\n"
    set control {}
    for {set code 0} {$code < 16} {incr code} {
        append control "alterparam code=$code\nreset\nop\necho code $code\nprint v(vtune) v(vcm)\n"
    }
    block_deck tune $body $control

    set code {}
    set gates {}
    foreach line [split [bench::read_file [file join $bench::dir tune.log]] \n] {
        regexp {^code (\d+)$} $line -> code
        if {[regexp {^v\(vtune\) = (\S+)} $line -> vtune($code)]} {
            lappend gates vg$code=$vtune($code)
        }
        regexp {^v\(vcm\) = (\S+)} $line -> vcm($code)
    }
    if {[llength $gates] != 16 || [array size vcm] != 16} {
        error "model: [llength $gates] gate voltages and [array size vcm] common modes in tune.log, not 16 each"
    }
    list ".model tune_gate gazalf_tune_gate [join $gates]" \
        [expr {$vcm(0) - $vtune(0)}] [expr {$vcm(15) - $vtune(15)}]
}

# Each stage's tune PMOS at zero drain-source voltage, source and bulk at
# vcm and the drain 1 mV either side, gate swept, fitted over the source-gate
# voltages from low to high. Returns one card a stage.
proc model::tune_cards {low high} {
    variable stages
    set design [design]
    set body "Vg g 0 1\nVdhi dhi vcm 0.001\nVdlo dlo vcm -0.001\n"
    set currents {}
    foreach {stage cell} $stages {
        set device {}
        foreach words [dict get $design $cell lines] {
            if {[lindex $words 0] eq "xmtp"} {
                set device [lrange $words 5 end]
            }
        }
        if {$device eq {}} {
            error "model: no tune PMOS XMTP in $cell"
        }
        append body "Xhi$stage dhi$stage g vcm vcm $device\nVhi$stage dhi dhi$stage 0\n"
        append body "Xlo$stage dlo$stage g vcm vcm $device\nVlo$stage dlo dlo$stage 0\n"
        lappend currents i(vhi$stage) i(vlo$stage)
    }
    block_deck pmos $body "dc vg 0 1.6 0.01\nwrite [file join $bench::dir pmos.raw] v(vcm) [join $currents]\n"

    set run [load pmos DC*]
    set vsource [lindex [real_axis $run v(vcm)] 0]
    set vtherm [expr {1.380649e-23 * ($bench::temp + 273.15) / 1.602176634e-19}]
    set cards {}
    foreach {stage cell} $stages {
        set volts {}
        set conductances {}
        foreach vg [real_axis $run v(v-sweep)] hi [real_axis $run i(vhi$stage)] lo [real_axis $run i(vlo$stage)] {
            set vsg [expr {$vsource - $vg}]
            if {$vsg >= $low && $vsg <= $high} {
                lappend volts $vsg
                lappend conductances [expr {($hi - $lo) / 0.002}]
            }
        }
        set fit [gazalf::fit_turn_on $volts $conductances $vtherm]
        gazalf::figure tune${stage}_fit_error_pct [expr {100.0 * [dict get $fit error]}]
        lappend cards ".model ${cell}_tune gazalf_tune_pmos kp=[dict get $fit kp] vt=[dict get $fit vt] n=[dict get $fit n]"
    }
    return $cards
}

# Every block run, then the model's cards and stages written to the run folder
proc model::build {} {
    set cards [ota_cards]
    lassign [gate_card] gate low high
    lappend cards $gate
    # the fit spans the codes' gate voltages and 20 mV beyond
    lappend cards {*}[tune_cards [expr {$low - 0.02}] [expr {$high + 0.02}]]

    set f [open [file join $bench::dir cards.spice] w]
    puts $f "* model cards from the block runs at $::env(SIGNOFF_CORNER)\n[join $cards \n]"
    close $f
    exec tclsh [file join $bench::root model stages.tcl] [file join $bench::dir stages.spice]
}

# The model filter, in the fixture's source and load, at each range and code
# of a list of pairs and each gain setting of a list, one AC run each, with
# the sweep of an ac line, to NAME_rRANGE_cCODE_gGAIN.raw
proc model::filter {name pairs saves {sweep {dec 50 10 1g}} {gains 0}} {
    variable stages
    set text "* $name\n[bench::header $bench::temp]\n"
    foreach {stage cell} $stages {
        append text ".include [file join $bench::root spice $cell.spice]\n"
    }
    append text ".include [file join $bench::dir cards.spice]\n.include [file join $bench::dir stages.spice]\n"
    append text ".include [file join $bench::root model gazalf_model.spice]\n"
    append text ".param vdd=$bench::vdd range=1 code=8 gain=0\n"
    append text "Vdd vdd 0 {vdd}\nVsp sp 0 DC 1.65 AC 0.5\nVsn sn 0 DC 1.65 AC -0.5\n"
    append text "Rsp sp inp 1k\nRsn sn inn 1k\nCloadp outp 0 2p\nCloadn outn 0 2p\n"
    append text "Xdut inp inn outp outn vdd 0 gazalf_model range={range} code={code} gain={gain}\n"
    append text ".control\nsave [join $saves]\n"
    foreach {range code} $pairs {
        foreach gain $gains {
            append text "alterparam range=$range\nalterparam code=$code\nalterparam gain=$gain\nreset\nac $sweep\n"
            append text "write [file join $bench::dir ${name}_r${range}_c${code}_g$gain.raw] [join [lmap node $saves {string cat v($node)}]]\n"
        }
    }
    append text "echo bench_done\n.endc\n.end\n"
    set f [open [file join $bench::dir $name.sp] w]
    puts $f $text
    close $f
    bench::run $name
}
