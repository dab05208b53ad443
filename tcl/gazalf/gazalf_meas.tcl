# Measurement helpers for the Gazalf testbenches

namespace eval ::gazalf {
    variable library_dir [file dirname [file normalize [info script]]]
}

# Argument checks
proc ::gazalf::is_finite {x} {
    if {![string is double -strict $x]} {
        return 0
    }
    if {[catch {expr {abs($x) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc ::gazalf::check_numbers {who what values} {
    foreach value $values {
        if {![is_finite $value]} {
            error "$who: '$value' in $what is not a finite number"
        }
    }
}

proc ::gazalf::check_same_length {who args} {
    set lengths [lmap values $args {llength $values}]
    if {[llength [lsort -unique $lengths]] > 1} {
        error "$who: lists of unequal length ([join $lengths {, }])"
    }
}

namespace eval ::gazalf {
    foreach part {raw.tcl complex.tcl measure.tcl loop.tcl pick.tcl netlist.tcl fit.tcl sine.tcl start.tcl runs.tcl flow.tcl threshold.tcl} {
        source -encoding utf-8 [file join $library_dir $part]
    }
    unset part
}

package provide gazalf_meas 0.1
