# Calibration logic in Icarus: the self-checking testbench and the reset test
#
#   tclsh benches/logic.tcl [OUTPUT_FOLDER]
#
# Prints every figure of both runs; exits non-zero when a compile or a run
# fails or a figure is missing.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] > 0} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

set rtl [file join $root rtl dcoc.sv]
set runs {
    tb_dcoc {failures calibration_clocks residual_noise_rms_mv residual_noise_worst_mv}
    tb_dcoc_reset {reset_unknowns failures}
}

set status 0
foreach {bench figures} $runs {
    set image [file join $folder $bench.vvp]
    set source [file join $root benches logic $bench.sv]
    if {[catch {exec iverilog -g2012 -o $image $source $rtl 2>@1} message]} {
        puts "$bench: iverilog failed\n$message"
        set status 1
        continue
    }
    set log [file join $folder $bench.log]
    set failed [catch {exec vvp -n $image > $log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    puts -nonewline $text
    if {$failed} {
        puts "$bench: vvp failed: $message"
        set status 1
    }
    foreach figure $figures {
        if {![regexp -line "^$figure = \[-0-9.\]+\$" $text]} {
            puts "$bench: no figure $figure"
            set status 1
        }
    }
}
exit $status
