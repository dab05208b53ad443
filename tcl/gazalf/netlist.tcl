# Subcircuits of a SPICE netlist and the MOS devices under a top cell

# The words of a card before its first name=value parameter
proc ::gazalf::Nodes {words} {
    lmap word $words {
        if {[string match *=* $word]} break
        set word
    }
}

# Subcircuit name -> dict of ports and instance lines, all lower case. The
# first definition of a name wins, as with a cell that replaces its own file.
proc ::gazalf::spice_subckts {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "spice_subckts: continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckts [dict create]
    set current {}
    foreach line $lines {
        regsub {\s*[;$].*$} $line {} line
        if {$line eq {} || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne {}} {
                    error "spice_subckts: .subckt $current is not closed"
                }
                set current [lindex $words 1]
                set ports [Nodes [lrange $words 2 end]]
                set body {}
            }
            .ends {
                if {$current eq {}} {
                    error "spice_subckts: .ends with no .subckt"
                }
                if {![dict exists $subckts $current]} {
                    dict set subckts $current [dict create ports $ports lines $body]
                }
                set current {}
            }
            default {
                if {$current ne {}} {
                    lappend body $words
                }
            }
        }
    }
    if {$current ne {}} {
        error "spice_subckts: .subckt $current is not closed"
    }
    return $subckts
}

# One record for each MOS under cell: {path cell device drain gate source
# model}. path is the instance path from prefix, as ngspice names the device
# (@n.PATH.nMODEL[...]), cell the subcircuit that holds it, and the nets are
# local to that subcircuit.
proc ::gazalf::mos_devices {subckts cell prefix {models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}}} {
    if {![dict exists $subckts $cell]} {
        error "mos_devices: no subcircuit $cell"
    }
    set devices {}
    foreach words [dict get $subckts $cell lines] {
        set name [lindex $words 0]
        if {![string match x* $name]} {
            continue
        }
        set nodes [Nodes [lrange $words 1 end]]
        set model [lindex $nodes end]
        if {$model in $models} {
            if {[llength $nodes] != 5} {
                error "mos_devices: $cell/$name has [expr {[llength $nodes] - 1}] nodes, not 4"
            }
            lappend devices [list $prefix.$name $cell $name {*}[lrange $nodes 0 2] $model]
        } elseif {[dict exists $subckts $model]} {
            lappend devices {*}[mos_devices $subckts $model $prefix.$name $models]
        }
    }
    return $devices
}

# Path and model of each MOS under cell with its drain or source on the net
# top, one of cell's ports. Each subcircuit's ports are followed to the nets
# they join above it, so a device counts under whatever local name it gives
# the net.
proc ::gazalf::net_devices {subckts cell prefix top} {
    if {![dict exists $subckts $cell]} {
        error "net_devices: no subcircuit $cell"
    }
    if {$top ni [dict get $subckts $cell ports]} {
        error "net_devices: $top is not a port of $cell"
    }
    return [NetDevices $subckts $cell $prefix [dict create $top $top] $top]
}

# nets maps the local names of cell's ports that reach top to top
proc ::gazalf::NetDevices {subckts cell prefix nets top} {
    set models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    set devices {}
    foreach words [dict get $subckts $cell lines] {
        set name [lindex $words 0]
        if {![string match x* $name]} {
            continue
        }
        set nodes [Nodes [lrange $words 1 end]]
        set model [lindex $nodes end]
        set pins [lrange $nodes 0 end-1]
        if {$model in $models} {
            lassign $pins drain gate source
            if {[dict exists $nets $drain] || [dict exists $nets $source]} {
                lappend devices [list $prefix.$name $model]
            }
        } elseif {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $pins]} {
                error "net_devices: $cell/$name has [llength $pins] nodes for the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports pin $pins {
                if {[dict exists $nets $pin]} {
                    dict set inner $port $top
                }
            }
            lappend devices {*}[NetDevices $subckts $model $prefix.$name $inner $top]
        }
    }
    return $devices
}

# A stage of the behavioural model: the subcircuit cell with its OTA and its
# tune PMOS (gate on vtune) replaced by Verilog-A devices, which take the
# models CELL_ota and CELL_tune. Every other line stays, so the stage keeps the
# design's resistors, capacitors, bank gates and wire loads.
proc ::gazalf::model_stage {subckts cell} {
    if {![dict exists $subckts $cell]} {
        error "model_stage: no subcircuit $cell"
    }
    set text ".subckt ${cell}_model [join [dict get $subckts $cell ports]]\n"
    set otas 0
    set tunes 0
    foreach words [dict get $subckts $cell lines] {
        set name [lindex $words 0]
        set nodes [Nodes [lrange $words 1 end]]
        set model [lindex $nodes end]
        if {[string match x* $name] && $model eq "ota"} {
            if {[llength $nodes] != 11} {
                error "model_stage: $cell/$name has [expr {[llength $nodes] - 1}] nodes, the OTA has 10"
            }
            append text "n[string range $name 1 end] [join [lrange $nodes 0 3]] ${cell}_ota\n"
            incr otas
        } elseif {[string match x* $name] && $model eq "sg13_hv_pmos" && [lindex $nodes 1] eq "vtune"} {
            append text "n[string range $name 1 end] [join [lrange $nodes 0 2]] ${cell}_tune\n"
            incr tunes
        } else {
            append text [join $words] \n
        }
    }
    if {$otas != 1 || $tunes != 2} {
        error "model_stage: $cell has $otas OTA and $tunes tune PMOS, not 1 and 2"
    }
    append text ".ends ${cell}_model\n"
}

# The VGA of the behavioural model. The flat cell draws its OTA with the
# bias and CMFB beside the resistors and gain switches, so the OTA is found by
# its nets: every MOS that the gain pins do not drive, through their
# inverters and decoder, and that is no switch onto a summing node (sp, sn),
# is the OTA's. So is every element on a net inside the OTA, and a net that
# only reaches the OTA through a resistor or capacitor (the Miller network)
# is inside too. They become one Verilog-A device, inputs on sp/sn and
# outputs on outp/outn, with the model CELL_ota. The resistors, CF
# capacitors, switches, decoder and wire loads stay.
proc ::gazalf::model_vga {subckts cell} {
    if {![dict exists $subckts $cell]} {
        error "model_vga: no subcircuit $cell"
    }
    set ports [dict get $subckts $cell ports]
    foreach port {sp sn outp outn gain2 gain1 gain0 vdd vss} {
        if {$port ni $ports} {
            error "model_vga: $cell has no port $port"
        }
    }
    set lines [dict get $subckts $cell lines]
    set mos_models {sg13_hv_nmos sg13_hv_pmos}

    # gain lines: the pins, their inverter outputs and the decoder's lines
    set gain_nets {gain2 gain1 gain0}
    set grown 1
    while {$grown} {
        set grown 0
        foreach words $lines {
            lassign [Nodes [lrange $words 1 end]] drain gate source - model
            if {$model in $mos_models && $gate in $gain_nets && $source in {vdd vss}
                    && $drain ni $gain_nets} {
                lappend gain_nets $drain
                set grown 1
            }
        }
    }

    # an OTA device: a MOS neither on a gain line nor switching onto sp or sn
    set is_ota {{nodes gain_nets mos_models} {
        lassign $nodes drain gate source
        expr {[lindex $nodes end] in $mos_models && $gate ni $gain_nets
            && $drain ni {sp sn} && $source ni {sp sn}}
    }}

    # nets inside the OTA
    set inside {}
    set devices 0
    foreach words $lines {
        set nodes [Nodes [lrange $words 1 end]]
        if {[apply $is_ota $nodes $gain_nets $mos_models]} {
            incr devices
            foreach net [lrange $nodes 0 3] {
                if {$net ni $ports && $net ni $inside} {
                    lappend inside $net
                }
            }
        }
    }
    if {$devices < 10} {
        error "model_vga: only $devices OTA devices in $cell"
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach words $lines {
            set nodes [Nodes [lrange $words 1 end]]
            if {[lindex $nodes end] in $mos_models} {
                continue
            }
            set nodes [lrange $nodes 0 end-1]
            set touched 0
            foreach net $nodes {
                if {$net in $inside} {
                    set touched 1
                }
            }
            foreach net $nodes {
                if {$touched && $net ni $ports && $net ni $inside} {
                    lappend inside $net
                    set grown 1
                }
            }
        }
    }

    set text ".subckt ${cell}_model [join $ports]\nnota sp sn outp outn ${cell}_ota\n"
    set kept 0
    foreach words $lines {
        set nodes [Nodes [lrange $words 1 end]]
        set ota [apply $is_ota $nodes $gain_nets $mos_models]
        foreach net [lrange $nodes 0 end-1] {
            if {$net in $inside} {
                set ota 1
            }
        }
        if {!$ota} {
            append text [join $words] \n
            incr kept
        }
    }
    if {$kept == 0} {
        error "model_vga: nothing but the OTA in $cell"
    }
    append text ".ends ${cell}_model\n"
}
