# Plots the differential response of the ac runs: plot_response.tcl RUNS_DIR OUT.png
source [file join [file dirname [info script]] lib plot.tcl]

lassign $argv runs png
set curves {}
foreach range {1 0} {
    set dir [plot::run_dir $runs *range_$range]
    dict set curves $range [gazalf::diff_gain_db [file join $dir ac.raw]]
}
plot::ranges $png {Differential gain (dB)} $curves {-100 20}
