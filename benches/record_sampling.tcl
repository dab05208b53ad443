# Records the figures of the sampling runs: record_sampling.tcl RUNS_DIR TABLE.rst COMMAND
lassign $argv runs table_path command
set names {plain_gain_db adc_gain_db adc_delay_ns plain_thd_db adc_thd_db plain_residual_uv adc_residual_uv
    plain_vga_delay_ns adc_vga_delay_ns ftone_hz}

proc post_log {runs range setting} {
    set dirs [glob -nocomplain -type d [file join $runs *_gain_${setting}*_range_${range}*]]
    if {[llength $dirs] != 1} {
        error "record_sampling: expected one run of setting $setting in range $range under $runs, found [llength $dirs]"
    }
    set f [open [file join [lindex $dirs 0] post.log]]
    set log [read $f]
    close $f
    return $log
}

foreach range {0 1} {
    foreach setting {0 7} {
        set log [post_log $runs $range $setting]
        foreach name $names {
            if {![regexp -line "^$name = (\\S+)\$" $log -> value($range,$setting,$name)]} {
                error "record_sampling: no $name in the post.log of setting $setting in range $range"
            }
        }
    }
}

set f [open $table_path w]
puts $f ".. Written by benches/record_sampling.tcl from the run below; do not edit.\n"
puts $f "Outputs sampled by a SAR ADC on transistors\n===========================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "The tt corner at code 8. Each output drives a sampling network of 100 Ohm and"
puts $f "2 pF to ground. It tracks for the first 500 ns of every 1 us and is reset to"
puts $f "1.65 V for the rest, and the capacitor is sampled as its switch starts to open."
puts $f "The plain load is 2 pF per side at all times, sampled at the same instants."
puts $f "Both records hold 128 samples of a tone scaled for 1.6 Vpp differential on the"
puts $f [format "plain load, at %.3f kHz in the 100 kHz range and %.3f kHz in the 500 kHz range" \
    [expr {$value(0,0,ftone_hz) / 1e3}] [expr {$value(1,0,ftone_hz) / 1e3}]]
puts $f "(an odd number of periods). A sine with its 2nd to 7th harmonics and a"
puts $f "constant is fitted to each record by least squares. The gain is the"
puts $f "fundamental against the differential input, the delay is the ADC's"
puts $f "fundamental behind the plain load's, and the residual is the rms of what the"
puts $f "fit leaves. The VGA's lag is that of the outputs' fundamental behind the one"
puts $f "at the VGA's input (o3p, o3n), in the same run.\n"
puts $f ".. csv-table::\n   :header: Range, Setting, \"Gain, plain (dB)\", \"Gain, ADC (dB)\", Delay (ns), \"THD, plain (dBc)\", \"THD, ADC (dBc)\", \"Residual, plain (uV)\", \"Residual, ADC (uV)\", \"VGA lag, plain (ns)\", \"VGA lag, ADC (ns)\"\n"
foreach range {0 1} label {{100 kHz} {500 kHz}} {
    foreach setting {0 7} {
        set v [lmap name $names {set value($range,$setting,$name)}]
        lassign $v plain_gain adc_gain delay plain_thd adc_thd plain_residual adc_residual plain_lag adc_lag
        puts $f [format "   %s, %d, %.3f, %.3f, %.2f, %.1f, %.1f, %.2f, %.2f, %.1f, %.1f" $label $setting \
            $plain_gain $adc_gain $delay $plain_thd $adc_thd $plain_residual $adc_residual $plain_lag $adc_lag]
    }
}
close $f
