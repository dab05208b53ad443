# Plots of the two ranges against frequency, drawn with gnuplot

lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

namespace eval plot {}

# The one run folder under RUNS whose name matches PATTERN.
proc plot::run_dir {runs pattern} {
    set dirs [glob -nocomplain -type d [file join $runs $pattern]]
    if {[llength $dirs] != 1} {
        error "plot: expected one run matching $pattern under $runs, found [llength $dirs]"
    }
    lindex $dirs 0
}

# Draws to PNG one curve per range. CURVES is a dict from range (1, 0) to
# {freqs values}; SETTINGS holds gnuplot lines beyond the common ones.
proc plot::ranges {png ylabel curves {settings {}}} {
    file mkdir [file dirname $png]
    set data [file rootname $png].dat
    set out [open $data w]
    foreach range {1 0} {
        lassign [dict get $curves $range] freqs values
        foreach f $freqs v $values {
            puts $out "$f $v"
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
$settings
set xlabel 'Frequency (Hz)'
set ylabel '$ylabel'
set key bottom left
plot '$data' index 0 with lines lw 2 title 'range 1 (500 kHz)', '' index 1 with lines lw 2 title 'range 0 (100 kHz)'"
    close $gnuplot
    file delete $data
}
