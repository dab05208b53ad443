# Plots of the two ranges against frequency, drawn with KLayout

lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

namespace eval plot {
    variable script [file join [file dirname [file normalize [info script]]] plot.py]
}

# The one run folder under RUNS whose name matches PATTERN.
proc plot::run_dir {runs pattern} {
    set dirs [glob -nocomplain -type d [file join $runs $pattern]]
    if {[llength $dirs] != 1} {
        error "plot: expected one run matching $pattern under $runs, found [llength $dirs]"
    }
    lindex $dirs 0
}

# Draws to PNG one curve per range. CURVES is a dict from range (1, 0) to
# {freqs values}; YRANGE is {min max} in dB, or empty to fit the curves.
proc plot::ranges {png ylabel curves {yrange {}}} {
    set titled {}
    foreach range {1 0} title {{range 1 (500 kHz)} {range 0 (100 kHz)}} {
        lappend titled $title [dict get $curves $range]
    }
    curves $png $ylabel $titled {} $yrange
}

# Draws to PNG the curves of TITLED, a list of title and {xs values} pairs.
# AXIS is empty for frequency, or --codes for the tune code.
proc plot::curves {png ylabel titled {axis {}} {yrange {}}} {
    file mkdir [file dirname $png]
    set data [file rootname $png].dat
    set out [open $data w]
    foreach {title curve} $titled {
        puts $out "# $title"
        lassign $curve xs values
        foreach x $xs v $values {
            puts $out "$x $v"
        }
    }
    close $out

    set python /opt/eda/bin/python
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    variable script
    file delete $png
    try {
        exec $python $script {*}$axis $data $png $ylabel {*}$yrange >@ stdout 2>@ stderr
    } on error message {
        error "plot: $png not drawn: $message"
    } finally {
        file delete $data
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plot: $python $script wrote no $png"
    }
}
