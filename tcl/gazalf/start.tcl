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
        # Nodes that Newton needs no start for: a node at exactly 0 V is held
        # there by a source or has no DC path but ngspice's rshunt (the
        # extraction's floating metal, the resistors' thermal nodes), and node
        # 1 of the kit's cap_cmim follows its terminal through 55 mOhm. Each
        # .nodeset costs a walk of every node at every iteration in which the
        # nodesets hold, so these were half of each analysis's time.
        if {$value == 0.0 || [string match *.1 $name]} {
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

# The .nodeset lines of a start point with the VGA's gain decoder (instance
# x4) set for another gain setting. Its lines d0 to d7 are one-hot, d<k>b
# their inverses, g<b>n and g<b>b the inverted and buffered bits. In the NAND
# stack of line k (inputs of bits 2, 1 and 0 from the top, inner nodes n<k>a
# and n<k>b), a node is low when the devices under it conduct, a threshold
# under the output when those over it do, and near ground otherwise. A start
# point taken at one setting and given as is at another holds the decoder in
# the old state, and Newton then fails into gmin stepping.
proc ::gazalf::gain_nodesets {lines setting vdd} {
    if {![string is integer -strict $setting] || $setting < 0 || $setting > 7} {
        error "gain_nodesets: setting '$setting' is not 0 to 7"
    }
    if {![is_finite $vdd] || $vdd <= 0} {
        error "gain_nodesets: supply '$vdd' is not a positive number"
    }
    set pattern {^\.nodeset v\((\S*\.x4\.)(d([0-7])(b?)|g([012])([nb])|n([0-7])([ab]))\)=(\S+)$}
    # A stack's inner node that is a threshold under its output lies there
    # with the body effect of the corner, which no fixed fraction of the
    # supply gives (0.81 of it put Newton into gmin stepping at the slow
    # corner), so it is taken from the highest such node of the start point:
    # at every setting some stacks hold each inner node high.
    array set high {a 0 b 0}
    foreach line $lines {
        if {[regexp $pattern $line -> - - - - - - - inner value] && $inner ne {} && $value > $high($inner)} {
            set high($inner) $value
        }
    }
    foreach inner {a b} {
        if {$high($inner) < 0.5 * $vdd} {
            error "gain_nodesets: no inner node $inner of the decoder's stacks is high in the start point"
        }
    }
    set found 0
    set result {}
    foreach line $lines {
        if {![regexp $pattern $line -> path node line_k inverse bit polarity stack_k inner]} {
            lappend result $line
            continue
        }
        if {$line_k ne {}} {
            incr found
            set value [expr {($line_k == $setting) != ($inverse eq "b") ? $vdd : 0}]
        } elseif {$bit ne {}} {
            set value [expr {((($setting >> $bit) & 1) == 1) == ($polarity eq "b") ? $vdd : 0}]
        } else {
            # each input conducts where the setting's bit is the stack's
            foreach b {2 1 0} {
                set on($b) [expr {(($setting >> $b) & 1) == (($stack_k >> $b) & 1)}]
            }
            if {$inner eq "a"} {
                set below [expr {$on(1) && $on(0)}]
                set above $on(2)
            } else {
                set below $on(0)
                set above [expr {$on(2) && $on(1)}]
            }
            set value [expr {!$below && $above ? $high($inner) : 0}]
        }
        lappend result ".nodeset v($path$node)=$value"
    }
    if {$found != 16} {
        error "gain_nodesets: $found of the 16 decoder lines of the VGA in the start point"
    }
    return $result
}
