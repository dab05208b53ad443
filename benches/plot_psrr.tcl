# Plots the differential PSRR of the psrr runs against frequency and records
# it: plot_psrr.tcl RUNS_DIR OUT.png TABLE.rst COMMAND. It reads mismatch
# sample 1 of each range.
source [file join [file dirname [info script]] lib plot.tcl]

lassign $argv runs png table_path command
set curves {}
foreach range {1 0} {
    set dir [plot::run_dir $runs *range_${range}_sample_1]
    lassign [gazalf::diff_gain_db [file join $dir input_g0.raw]] freqs gain
    lassign [gazalf::diff_gain_db [file join $dir supply_g0.raw]] - supply
    dict set curves $range [list $freqs [lmap g $gain s $supply {expr {$g - $s}}]]
}
plot::ranges $png {Differential PSRR (dB)} $curves

# the last point of the sweep falls a hair under 10 MHz
set points {1e3 1e4 1e5 1e6 9.99e6}
set f [open $table_path w]
puts $f ".. Written by benches/plot_psrr.tcl from the run below; do not edit.\n"
puts $f "PSRR against frequency on transistors\n=====================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "Differential PSRR at the tt corner and the code trimmed at 27 C, mismatch"
puts $f "sample 1, with stage 1 from its extraction and the other blocks from their"
puts $f "schematics.\n"
puts $f ".. csv-table::\n   :header: Range, [join [lmap p {{1 kHz} {10 kHz} {100 kHz} {1 MHz} {10 MHz}} {string cat $p { (dB)}}] {, }]\n"
foreach range {1 0} name {{500 kHz} {100 kHz}} {
    lassign [dict get $curves $range] freqs psrr
    set row [list $name]
    foreach point $points {
        lappend row [format %.1f [gazalf::interp $freqs $psrr $point -logx]]
    }
    puts $f "   [join $row {, }]"
}
close $f
