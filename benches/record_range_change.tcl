# Records the figures of a range_change run: record_range_change.tcl RUNS_DIR TABLE.rst COMMAND
lassign $argv runs table_path command
set dirs [glob -nocomplain -type d [file join $runs *]]
if {[llength $dirs] != 1} {
    error "record_range_change: expected one run under $runs, found [llength $dirs]"
}
set f [open [file join [lindex $dirs 0] post.log]]
set log [read $f]
close $f
foreach name {settle_down_1pct_us settle_down_0p1pct_us err_down_max_mv cm_down_max_mv
        settle_up_1pct_us settle_up_0p1pct_us err_up_max_mv cm_up_max_mv vout_vpp} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value($name)]} {
        error "record_range_change: no $name in the run's post.log"
    }
}

set f [open $table_path w]
puts $f ".. Written by benches/record_range_change.tcl from the run below; do not edit.\n"
puts $f "Settling after a range change on transistors\n============================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "The tt corner at code 8 and gain setting 0, with a 10 kHz tone of"
puts $f [format "%.2f Vpp differential at the output. The range pin steps from the 500 kHz range" $value(vout_vpp)]
puts $f "to the 100 kHz range and back 100 us later, each switch on a rising zero"
puts $f "crossing of the input tone. The error is the differential output against a"
puts $f "run held at the new range, and settling is counted from the switch to the"
puts $f "last time the error leaves the band of 1% or 0.1% of 1.6 V."
puts $f "The common mode is taken against its mean over the 10 us before the switch.\n"
puts $f ".. csv-table::\n   :header: Switch, Largest error (mV), Settling to 1% (us), Settling to 0.1% (us), Common-mode excursion (mV)\n"
foreach direction {down up} name {{500 kHz to 100 kHz} {100 kHz to 500 kHz}} {
    puts $f [format "   %s, %.1f, %.1f, %.1f, %.2f" $name $value(err_${direction}_max_mv) \
        $value(settle_${direction}_1pct_us) $value(settle_${direction}_0p1pct_us) $value(cm_${direction}_max_mv)]
}
close $f
