# Plots the differential PSRR of the psrr runs against frequency:
# plot_psrr.tcl RUNS_DIR OUT.png. It reads mismatch sample 1 of each range.
source [file join [file dirname [info script]] lib plot.tcl]

lassign $argv runs png
set curves {}
foreach range {1 0} {
    set dir [plot::run_dir $runs *range_${range}_sample_1]
    lassign [gazalf::diff_gain_db [file join $dir input.raw]] freqs gain
    lassign [gazalf::diff_gain_db [file join $dir supply.raw]] - supply
    dict set curves $range [list $freqs [lmap g $gain s $supply {expr {$g - $s}}]]
}
plot::ranges $png {Differential PSRR (dB)} $curves
