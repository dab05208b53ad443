# Plots the differential PSRR of the psrr runs against frequency:
# plot_psrr.tcl RUNS_DIR OUT.png. It reads mismatch sample 1 of each range.
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

proc response {raw} {
    set plot [gazalf::raw_plot [gazalf::raw_read $raw] "AC*"]
    set freqs {}
    set gain {}
    foreach f [gazalf::vec $plot frequency] p [gazalf::vec $plot v(outp)] n [gazalf::vec $plot v(outn)] {
        lappend freqs [lindex $f 0]
        lappend gain [gazalf::cdb [gazalf::csub $p $n]]
    }
    return [list $freqs $gain]
}

lassign $argv runs png
file mkdir [file dirname $png]
set data [file join [file dirname $png] psrr.dat]
set out [open $data w]
foreach range {1 0} {
    set dirs [glob -nocomplain -type d [file join $runs *range_${range}_sample_1]]
    if {[llength $dirs] != 1} {
        error "plot_psrr: expected one sample 1 run for range $range under $runs"
    }
    lassign [response [file join [lindex $dirs 0] input.raw]] freqs gain
    lassign [response [file join [lindex $dirs 0] supply.raw]] - supply
    foreach f $freqs g $gain s $supply {
        puts $out "$f [expr {$g - $s}]"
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
set xlabel 'Frequency (Hz)'
set ylabel 'Differential PSRR (dB)'
set key bottom left
plot '$data' index 0 with lines lw 2 title 'range 1 (500 kHz)', '' index 1 with lines lw 2 title 'range 0 (100 kHz)'"
close $gnuplot
file delete $data
