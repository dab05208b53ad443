# Start points: an operating point given back to ngspice as .nodeset lines

# .nodeset lines from the "name = value" lines that ngspice's print all writes
# after an op. A circuit of ours has hundreds of nodes, so a short list means
# that the op did not run or that a save left most nodes out.
proc ::gazalf::nodesets {text {minimum 100}} {
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![is_finite $value]} {
            error "nodesets: unparsed line '$line'"
        }
        # device-internal nodes and branch currents carry a '#'
        if {[string first # $name] >= 0} {
            continue
        }
        lappend lines ".nodeset v($name)=$value"
    }
    if {[llength $lines] < $minimum} {
        error "nodesets: only [llength $lines] nodes, $minimum or more expected"
    }
    return $lines
}

# The deck's circuit without its control blocks and with the given .nodeset
# lines, for ngspice to source in place of the deck.
proc ::gazalf::restart_deck {deck nodesets} {
    set lines {}
    set inside 0
    set ended 0
    foreach line [split $deck \n] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$inside} {
            if {$word eq ".endc"} {
                set inside 0
            }
            continue
        }
        if {$word eq ".control"} {
            set inside 1
        } elseif {$word eq ".end"} {
            set ended 1
            break
        } else {
            lappend lines $line
        }
    }
    if {$inside} {
        error "restart_deck: a .control block has no .endc"
    }
    if {!$ended} {
        error "restart_deck: the deck has no .end line"
    }
    if {[llength $lines] < 2} {
        error "restart_deck: the deck holds no circuit"
    }
    join [concat $lines $nodesets .end] \n
}
