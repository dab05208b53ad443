# Records an offset_dac run: record_offset_dac.tcl NOMINAL_SPEC MISMATCH_SPEC TABLE.rst COMMAND
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gazalf_meas

if {[llength $argv] != 4} {
    error "usage: record_offset_dac.tcl NOMINAL_SPEC MISMATCH_SPEC TABLE.rst COMMAND"
}
lassign $argv nominal_spec mismatch_spec table_path command
set corners {tt slow fast}
set seeds {1 2 3 4 5 6}
set names {
    istep_na input_step_uv input_range_mv input_range_neg_mv idiff_zero_na idiff_top_na idiff_bottom_na
    dnl_min_lsb dnl_max_lsb inl_max_lsb major_step_min_lsb major_step_max_lsb step_zero_lsb
    icm_max_na icm_range_na drift_pct zout_shift_lsb settle_error_lsb ivdd_ua ivref_ua
}

# every run of both folders, nominal first
set runs {}
foreach corner $corners {
    lappend runs $corner [file join $nominal_spec offset_dac $corner run.log]
}
foreach corner $corners {
    foreach seed $seeds {
        lappend runs "$corner seed $seed" [file join $mismatch_spec offset_dac ${corner}_sample_$seed run.log]
    }
}
set figures [dict create]
foreach {run path} $runs {
    dict set figures $run [gazalf::log_figures $path $names]
}
set power_up_names {power_up_us vref_step_overshoot_pct vref_step_settle_us}
foreach corner $corners {
    dict set power_up $corner [gazalf::log_figures \
        [file join $nominal_spec offset_dac_power_up $corner run.log] $power_up_names]
}

proc column {figures runs name} {
    lmap {run path} $runs {dict get $figures $run $name}
}

# worst of a figure over every run, with the run that gave it
proc worst_row {figures runs name mode} {
    lassign [gazalf::worst [column $figures $runs $name] $mode] value index
    list $value [lindex $runs [expr {2 * $index}]]
}

set f [open $table_path w]
puts $f ".. Written by benches/record_offset_dac.tcl from the run below; do not edit.\n"
puts $f "The offset DAC alone at the corners and with mismatch\n=====================================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "The DAC is driven by ideal bit sources through 2 k, with sp and sn held at"
puts $f "1.65 V by voltage sources and vref at 1.2 V. Each run sweeps all 512 codes at"
puts $f "its corner. The input step is the step times a 40.18 k rppd resistor like"
puts $f "the VGA's Rin at the same temperature, and the drift is the spread of that"
puts $f "product over -40, 27 and 85 C and 3.0, 3.3 and 3.6 V at the run's process."
puts $f "DNL, INL and the steps are in units of the run's own step, from the end"
puts $f "points. The major steps are the 15 codes where the binary bits roll over"
puts $f "into the thermometer elements (c = -1 to 0 among them). The output"
puts $f "impedance figure is the largest change of Idiff when sp or sn moves from"
puts $f "1.4 to 1.9 V at c = -256, 0 and 255, and the settling figure is the error"
puts $f "1 us after the bits move (c = -1 to 0, -256 to 255 and back).\n"

puts $f "Corners\n-------\n"
puts $f ".. csv-table::\n   :header: Corner, Step (nA), Input step (uV), Range (mV), Code 0 (nA), CM max (nA), CM at 1.4 and 1.9 V (nA), Drift (%), Output impedance (LSB), Settling (LSB), vdd (uA), vref (uA)\n"
foreach corner $corners {
    set row [dict get $figures $corner]
    puts $f [format "   %s, %.4f, %.2f, %+.2f / %+.2f, %.4f, %.2f, %.2f, %.3f, %.3f, %.4f, %.2f, %.4f" $corner \
        [dict get $row istep_na] [dict get $row input_step_uv] [dict get $row input_range_neg_mv] \
        [dict get $row input_range_mv] [dict get $row idiff_zero_na] [dict get $row icm_max_na] \
        [dict get $row icm_range_na] [dict get $row drift_pct] [dict get $row zout_shift_lsb] \
        [dict get $row settle_error_lsb] [dict get $row ivdd_ua] [dict get $row ivref_ua]]
}

puts $f "\nThe reference loop at power-up (vdd and vref rising in 10 us, the code at"
puts $f "c = 255), and after vref steps up 1%. Times are until the current last"
puts $f "leaves 1% of its value, or of the step, from the start of the ramp or the step.\n"
puts $f ".. csv-table::\n   :header: Corner, Power-up (us), Overshoot after the vref step (%), Settling after the vref step (us)\n"
foreach corner $corners {
    puts $f [format "   %s, %.1f, %.2f, %.1f" $corner {*}[lmap name $power_up_names {dict get $power_up $corner $name}]]
}

puts $f "\nMismatch samples\n----------------\n"
puts $f ".. csv-table::\n   :header: Run, DNL min, DNL max, INL max, Major step min, Major step max, Step c = -1 to 0, Code 0 (nA), CM max (nA), Drift (%)\n"
foreach {run path} $runs {
    if {$run in $corners} {
        continue
    }
    set row [dict get $figures $run]
    puts $f [format "   %s, %.3f, %.3f, %.3f, %.3f, %.3f, %.3f, %.2f, %.2f, %.3f" $run \
        [dict get $row dnl_min_lsb] [dict get $row dnl_max_lsb] [dict get $row inl_max_lsb] \
        [dict get $row major_step_min_lsb] [dict get $row major_step_max_lsb] [dict get $row step_zero_lsb] \
        [dict get $row idiff_zero_na] [dict get $row icm_max_na] [dict get $row drift_pct]]
}

# worst over all 21 runs against the targets
puts $f "\nWorst over every run\n--------------------\n"
puts $f ".. csv-table::\n   :header: Figure, Target, Worst, Run, Met\n"
foreach {label name mode target test} {
    "Smallest major step (LSB)" major_step_min_lsb min "at least 0" {$value >= 0}
    "Largest major step (LSB)" major_step_max_lsb max "at most 2" {$value <= 2}
    "DNL, least (LSB)" dnl_min_lsb min "at least -1" {$value >= -1}
    "DNL, most (LSB)" dnl_max_lsb max "at most 1" {$value <= 1}
    "INL (LSB)" inl_max_lsb max "reported" {1}
    "Common-mode current (nA)" icm_max_na max "at most 20" {$value <= 20}
    "Common-mode current at 1.4 and 1.9 V (nA)" icm_range_na max "at most 20" {$value <= 20}
    "Drift of step x Rin (%)" drift_pct max "below 1" {$value < 1}
    "Output impedance (LSB)" zout_shift_lsb max "below 0.5" {$value < 0.5}
    "Settling error after 1 us (LSB)" settle_error_lsb max "below 0.5" {$value < 0.5}
    "Supply current from vdd (uA)" ivdd_ua max "at most 20" {$value <= 20}
    "Current from vref (uA)" ivref_ua max "at most 5" {$value <= 5}
} {
    lassign [worst_row $figures $runs $name $mode] value run
    set met [expr $test ? "yes" : "no"]
    if {$target eq "reported"} {
        set met "-"
    }
    puts $f [format "   %s, %s, %.4g, %s, %s" $label $target $value $run $met]
}

set seconds 0
set count 0
foreach spec [list $nominal_spec $mismatch_spec] {
    dict for {bench usage} [gazalf::bench_seconds $spec] {
        lassign $usage runs_here seconds_here
        incr count $runs_here
        incr seconds $seconds_here
    }
}
puts $f "\nThe target takes $count ngspice runs of one thread each, $seconds CPU seconds in all."
close $f
