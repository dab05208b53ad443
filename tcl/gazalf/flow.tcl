# Reports of the stock OpenROAD flow

# Violations in the detailed router's DRC report. The router writes the file
# empty when the block is clean, so a missing file is an error, never a zero.
proc ::gazalf::route_drc_violations {path} {
    if {![file isfile $path]} {
        error "route_drc_violations: no report '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne {} && ![regexp {^\s} $line]} {
            error "route_drc_violations: unread line '$line' in '$path'"
        }
    }
    return $count
}

# Items of a KLayout report database by rule, as a dict of rule name to
# {count area_rule}, where area_rule is 1 for a density or coverage rule
proc ::gazalf::klayout_drc_items {path} {
    if {![file isfile $path]} {
        error "klayout_drc_items: no report '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "klayout_drc_items: '$path' is not a whole KLayout report database"
    }

    # rules and their descriptions
    set rules [dict create]
    regexp {<categories>(.*?)</categories>\s*<cells>} $text -> categories
    if {![info exists categories]} {
        error "klayout_drc_items: '$path' has no list of rules"
    }
    foreach {- name description} [regexp -all -inline \
            {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $categories] {
        dict set rules $name [regexp -nocase {density|coverage} $description]
    }

    set result [dict create]
    regexp {<items>(.*)</items>} $text -> items
    if {![info exists items]} {
        return $result
    }
    foreach {- name} [regexp -all -inline {<item>\s*<tags/>\s*<category>'?([^<']*)'?</category>} $items] {
        if {![dict exists $rules $name]} {
            error "klayout_drc_items: item of unknown rule '$name' in '$path'"
        }
        if {[dict exists $result $name]} {
            dict set result $name [list [expr {[lindex [dict get $result $name] 0] + 1}] [dict get $rules $name]]
        } else {
            dict set result $name [list 1 [dict get $rules $name]]
        }
    }
    set listed [regexp -all {<item>} $items]
    if {$listed != [tcl::mathop::+ 0 {*}[lmap {name entry} $result {lindex $entry 0}]]} {
        error "klayout_drc_items: $listed items in '$path', not all of them read"
    }
    return $result
}

# Figures printed as "name = number" in a log, as a dict; every name asked for
# must be there exactly once with a finite number
proc ::gazalf::printed_figures {text names} {
    set result [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" $text]
        if {[llength $values] == 0} {
            error "printed_figures: no figure '$name'"
        }
        if {[llength $values] > 2} {
            error "printed_figures: figure '$name' printed [expr {[llength $values] / 2}] times"
        }
        set value [lindex $values 1]
        check_numbers printed_figures $name [list $value]
        dict set result $name $value
    }
    return $result
}
