# model: block runs at the corner, then the Verilog-A model against the transistors at code 8
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib model.tcl]

set range $env(SIGNOFF_RANGE)
set settings {0 1 2 3 4 5 6 7}

# Gain and unity-gain frequency of each OTA in place, the ratio of its output
# to its input in the running filter: its own gain into its stage's load.
# core is the path of the stages, xdut.xcore. on transistors and xdut. on the model.
proc stage_nodes {core} {
    list {xdut.o1p xdut.o1n} [list ${core}x1.vgp ${core}x1.vgn] \
        {xdut.o2p xdut.o2n} [list ${core}x2.vgp ${core}x2.vgn] \
        {xdut.o3p xdut.o3n} [list ${core}x3.vgp ${core}x3.vgn] \
        {outp outn} [list ${core}sump ${core}sumn]
}

proc in_place {raw core label} {
    lassign [gazalf::ac_run [file join $bench::dir $raw]] freqs plot
    set stage 0
    set gains {}
    foreach {out in} [stage_nodes $core] {
        incr stage
        set vout [gazalf::csub_list [gazalf::vec $plot v([lindex $out 0])] [gazalf::vec $plot v([lindex $out 1])]]
        set vin [gazalf::csub_list [gazalf::vec $plot v([lindex $in 0])] [gazalf::vec $plot v([lindex $in 1])]]
        set gain [gazalf::cdiv_list $vout $vin]
        lappend gains [gazalf::cmag [lindex $gain 0]]
        gazalf::figure ota${stage}_gain_$label [lindex $gains end]
        # an OTA with no gain in place has no unity-gain frequency to print
        if {[lindex $gains end] > 1.0} {
            gazalf::figure ota${stage}_gbw_${label}_mhz [expr {1e-6 * [gazalf::cross $freqs [gazalf::cdb_list $gain] 0.0 -fall -logx]}]
        } else {
            puts "OTA $stage ($label) has a gain in place below 1, so no unity-gain frequency"
        }
    }
    return $gains
}

# transistors at code 8, then the gain at a tenth of the cutoff at every setting
set ftenth [expr {[bench::fnom $range] / 10.0}]
set saves [concat {*}[stage_nodes xdut.xcore.]]
# Each setting sources the deck again from its own operating point, with the
# VGA's decoder set for that setting, and drives the gain pins' sources. The
# deck itself runs no analysis after its op, because every analysis solves
# its operating point again, and from scratch that failed in the planted OTA
# fault at fast.
set deck [file join $bench::dir filter.sp]
set nodes [file join $bench::dir filter_nodes.txt]
set control ".control\nop\nprint all > $nodes\n"
foreach setting $settings {
    set restart [file join $bench::dir filter_g$setting.sp]
    append control "shell tclsh [file join $bench::root benches lib restart.tcl] $deck $nodes $restart $setting $bench::vdd\n"
    append control "source $restart\n"
    if {$setting == 0} {
        append control "save [join $saves]\nac dec 50 10 1g\n"
        append control "write [file join $bench::dir filter.raw] [join [lmap node $saves {string cat v($node)}]]\n"
    }
    append control "save outp outn\n"
    foreach bit {2 1 0} {
        append control "alter vg$bit dc = [expr {(($setting >> $bit) & 1) * $bench::vdd}]\n"
    }
    append control "ac lin 1 $ftenth $ftenth\nwrite [file join $bench::dir filter_g$setting.raw] v(outp) v(outn)\n"
}
append control "echo bench_done\n.endc"
bench::deck filter $bench::temp [dict create range $range code 8] "[bench::signal_lines]\n$control"
bench::run filter

# the model from block runs at this corner, at code 8
model::build
model::filter model [list $range 8] [concat {*}[stage_nodes xdut.]]
model::filter model_gain [list $range 8] {outp outn} "lin 1 $ftenth $ftenth" $settings
in_place filter.raw xdut.xcore. transistors
lassign [in_place model_r${range}_c8_g0.raw xdut. model] - gain2 gain3
gazalf::figure ota23_gain_model [expr {min($gain2, $gain3)}]

# gain at every setting, model beside transistors
set worst 0.0
foreach setting $settings {
    set transistors [lindex [bench::gain_db filter_g$setting.raw] 1 end]
    set model [lindex [bench::gain_db model_gain_r${range}_c8_g$setting.raw] 1 end]
    puts [format "setting %d: gain at %g Hz, transistors %.3f dB, model %.3f dB" \
        $setting $ftenth $transistors $model]
    set worst [expr {max($worst, abs($model - $transistors))}]
}
gazalf::figure gain_settings_err_db $worst

lassign [bench::gain_db filter.raw] freqs gain
set fc_transistors [gazalf::f3db $freqs $gain]
lassign [bench::gain_db model_r${range}_c8_g0.raw] freqs gain
set fc_model [gazalf::f3db $freqs $gain]
gazalf::figure fc_transistors_hz $fc_transistors
gazalf::figure fc_model_hz $fc_model
gazalf::figure fc_err_pct [expr {100.0 * abs($fc_model / $fc_transistors - 1.0)}]
