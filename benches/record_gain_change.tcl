# Records the figures of the gain_change runs: record_gain_change.tcl RUNS_DIR TABLE.rst COMMAND
lassign $argv runs table_path command
set names {settle_up_zero_ns settle_up_peak_ns glitch_up_mv cm_up_mv cm_up_settle_ns vout_up_vpp
    settle_down_zero_ns settle_down_peak_ns glitch_down_mv cm_down_mv cm_down_settle_ns vout_down_vpp}

foreach range {0 1} {
    set dirs [glob -nocomplain -type d [file join $runs *_range_${range}*]]
    if {[llength $dirs] != 1} {
        error "record_gain_change: expected one run in range $range under $runs, found [llength $dirs]"
    }
    set f [open [file join [lindex $dirs 0] post.log]]
    set log [read $f]
    close $f
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value($range,$name)]} {
            error "record_gain_change: no $name in the post.log of range $range"
        }
    }
}

set f [open $table_path w]
puts $f ".. Written by benches/record_gain_change.tcl from the run below; do not edit.\n"
puts $f "Settling after a gain change on transistors\n===========================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "The tt corner at code 8, with a tone at a fifth of the nominal cutoff of"
puts $f [format "%.2f Vpp differential at setting 7 and %.3f Vpp at setting 0 (500 kHz range)." \
    $value(1,vout_up_vpp) $value(1,vout_down_vpp)]
puts $f "The three gain pins step together between setting 0 and setting 7, from one"
puts $f "source through 1 kOhm per pin with 1 ns edges. Each change is made once at a"
puts $f "rising zero crossing of the output and once at its positive peak. The error is"
puts $f "the differential output against a sine with its 2nd to 5th harmonics fitted"
puts $f "over the last tone period before the next change, and settling is counted"
puts $f "from the pin edge to the last time the error leaves 1% of that sine's"
puts $f "amplitude. The glitch is the largest error after a change at the zero"
puts $f "crossing, where the ideal output does not jump. The common-mode excursion is"
puts $f "taken against the mean over a tenth of a period before the change, and"
puts $f "settles when it stays within 1 mV. Both are the larger of the two changes in"
puts $f "each direction.\n"
puts $f ".. csv-table::\n   :header: Range, Change, \"Settling to 1%, zero crossing (ns)\", \"Settling to 1%, peak (ns)\", Largest glitch (mV), Common-mode excursion (mV), Common-mode settling to 1 mV (ns)\n"
foreach range {0 1} label {{100 kHz} {500 kHz}} {
    foreach direction {up down} name {{0 to 7} {7 to 0}} {
        puts $f [format "   %s, %s, %.0f, %.0f, %.2f, %.1f, %.0f" $label $name $value($range,settle_${direction}_zero_ns) \
            $value($range,settle_${direction}_peak_ns) $value($range,glitch_${direction}_mv) \
            $value($range,cm_${direction}_mv) $value($range,cm_${direction}_settle_ns)]
    }
}
close $f
