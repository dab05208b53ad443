# Plots the differential response of the ac runs: plot_response.tcl RUNS_DIR OUT.png
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

lassign $argv runs png
file mkdir [file dirname $png]
set data [file join [file dirname $png] response.dat]
set out [open $data w]
foreach range {1 0} {
    set raw [glob -nocomplain [file join $runs *range_$range ac.raw]]
    if {[llength $raw] != 1} {
        error "plot_response: expected one ac.raw for range $range under $runs"
    }
    set plot [gazalf::raw_plot [gazalf::raw_read [lindex $raw 0]] "AC*"]
    foreach f [gazalf::vec $plot frequency] p [gazalf::vec $plot v(outp)] n [gazalf::vec $plot v(outn)] {
        puts $out "[lindex $f 0] [gazalf::cdb [gazalf::csub $p $n]]"
    }
    puts $out "\n"
}
close $out

set gnuplot [open "|gnuplot" w]
puts $gnuplot "set terminal pngcairo size 800,500 font ',11'
set output '$png'
set logscale x
set grid
set xrange \[1e3:1e7\]
set yrange \[-100:20\]
set xlabel 'Frequency (Hz)'
set ylabel 'Differential gain (dB)'
set key bottom left
plot '$data' index 0 with lines lw 2 title 'range 1 (500 kHz)', '' index 1 with lines lw 2 title 'range 0 (100 kHz)'"
close $gnuplot
file delete $data
