# vga: gain, step and cutoff at the eight settings, and the loop gain in place
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

set fnom [expr {$env(SIGNOFF_RANGE) ? 500e3 : 100e3}]
set settings {0 1 2 3 4 5 6 7}

proc load {setting} {
    gazalf::ac_run [file join $::env(SIGNOFF_DIR) vga_g$setting.raw]
}

proc diff_dc {plot pos neg} {
    gazalf::cre [gazalf::csub [lindex [gazalf::vec $plot $pos] 0] [lindex [gazalf::vec $plot $neg] 0]]
}

# passband and cutoff of each setting
set gain_err 0.0
foreach setting $settings {
    lassign [load $setting] freqs plot
    set gain [gazalf::cdb_list [gazalf::csub_list [gazalf::vec $plot v(outp)] [gazalf::vec $plot v(outn)]]]
    set target [expr {9.0 + 3.0 * $setting}]
    set band [lmap f $freqs g $gain {expr {$f <= $fnom / 2 ? abs($g - $target) : 0.0}}]
    set err [tcl::mathfunc::max {*}$band]
    set gain_err [expr {max($gain_err, $err)}]
    dict set tenth $setting [gazalf::interp $freqs $gain [expr {$fnom / 10}] -logx]
    dict set cutoff $setting [gazalf::f3db $freqs $gain]
    puts [format "setting %d: gain %.3f dB at %g Hz, error %.3f dB to half the cutoff, cutoff %.5g Hz" \
        $setting [dict get $tenth $setting] [expr {$fnom / 10}] $err [dict get $cutoff $setting]]

    # the VGA's loop gain in place from its input, summing and output nodes
    if {$setting in {0 7}} {
        set loop [gazalf::inverting_loop_gain [diff_dc $plot v(xdut.o3p) v(xdut.o3n)] \
            [diff_dc $plot v(xdut.xcore.sump) v(xdut.xcore.sumn)] [diff_dc $plot v(outp) v(outn)]]
        puts [format "setting %d: loop gain in place %.1f" $setting $loop]
        lappend loops $loop
    }
}

set step_err 0.0
set shift 0.0
foreach setting [lrange $settings 1 end] {
    set step [expr {[dict get $tenth $setting] - [dict get $tenth [expr {$setting - 1}]]}]
    set step_err [expr {max($step_err, abs($step - 3.0))}]
    set shift [expr {max($shift, abs([dict get $cutoff $setting] / [dict get $cutoff 0] - 1.0) * 100.0)}]
}
gazalf::figure loop_gain [tcl::mathfunc::min {*}$loops]
gazalf::figure gain_err_db $gain_err
gazalf::figure step_err_db $step_err
gazalf::figure fc_shift_pct $shift
