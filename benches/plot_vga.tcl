# Plots the response of the vga runs at the eight gain settings and records the
# gain at a tenth of the cutoff: plot_vga.tcl RUNS_DIR OUT.png TABLE.rst COMMAND
source [file join [file dirname [info script]] lib plot.tcl]

lassign $argv runs png table_path command
set settings {0 1 2 3 4 5 6 7}

# 500 kHz range
set dir [plot::run_dir $runs *range_1]
set titled {}
foreach setting $settings {
    lappend titled "setting $setting" [gazalf::diff_gain_db [file join $dir vga_g$setting.raw]]
}
plot::curves $png {Differential gain (dB)} $titled {} {-80 40}

set f [open $table_path w]
puts $f ".. Written by benches/plot_vga.tcl from the run below; do not edit.\n"
puts $f "Gain at the eight settings on transistors\n=========================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "Differential gain at a tenth of the nominal cutoff and the -3 dB frequency, at"
puts $f "the tt corner and code 8, with stage 1 from its extraction and the other"
puts $f "blocks from their schematics.\n"
puts $f ".. csv-table::\n   :header: Setting, Nominal (dB), \"100 kHz range, gain (dB)\", \"cutoff (kHz)\", \"500 kHz range, gain (dB)\", \"cutoff (kHz)\"\n"
foreach setting $settings {
    set row [list $setting [format %.0f [expr {9 + 3 * $setting}]]]
    foreach range {0 1} {
        lassign [gazalf::diff_gain_db [file join [plot::run_dir $runs *range_$range] vga_g$setting.raw]] freqs gain
        lappend row [format %.2f [gazalf::interp $freqs $gain [expr {[lindex {100e3 500e3} $range] / 10}] -logx]]
        lappend row [format %.1f [expr {[gazalf::f3db $freqs $gain] / 1e3}]]
    }
    puts $f "   [join $row {, }]"
}
close $f
