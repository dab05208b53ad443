# op: saturation margin (vds - vdsat) of every device meant to be saturated, at codes 0, 8 and 15
source [file join [file dirname [info script]] lib bench.tcl]

# Switches, triode devices and start-up are left out: the DAC tree and its
# inverters, the range driver, the bank gates, keepers and tune PMOS (gates on
# sel, sel_b or vtune), the VGA's gain switches, their decoder and its
# inverters (gates on the gain pins, their buffered lines or the decoder's
# lines) and the always-on switches beside Rin, the servo's replica and the
# bias start-up, and the drawn stage's dummies (drain on source).
set skip_cells {tune_dac range_driver}
set skip_gates {sel sel_b vtune gain2 gain1 gain0 g2n g2b g1n g1b g0n g0b}
foreach k {0 1 2 3 4 5 6 7} {
    lappend skip_gates d$k d${k}b
}
set skip_devices {tune_servo {xm20 xm21 xm22 xm23} bias {xm80 xm81 xm82} vga {xmwpn xmwpp xmwnn xmwnp}}

set checked {}
foreach device [gazalf::mos_devices [bench::subckts] gazalf xdut] {
    lassign $device path cell name drain gate source model
    if {$cell in $skip_cells || $gate in $skip_gates || $drain eq $source
            || ([dict exists $skip_devices $cell] && $name in [dict get $skip_devices $cell])} {
        continue
    }
    lappend checked "@n.$path.n$model"
}
if {[llength $checked] < 50} {
    error "op: only [llength $checked] devices found to check"
}

# supply current by block at code 8: the drain current of every MOS with its
# drain or source on vdd, summed under each instance of gazalf_open
set supplied [gazalf::net_devices [bench::subckts] gazalf xdut vdd]
if {[llength $supplied] < 20} {
    error "op: only [llength $supplied] devices found on vdd"
}

set control ".control\n"
foreach code {0 8 15} {
    append control "alterparam code=$code\nreset\nop\necho code $code\n"
    foreach device $checked {
        append control "print $device\[vds\]\nprint $device\[vdss\]\n"
    }
    if {$code == 8} {
        append control "print vdd#branch\n"
        foreach device $supplied {
            lassign $device path model
            append control "print @n.$path.n$model\[ide\]\n"
        }
    }
}
append control "echo bench_done\n.endc"
bench::deck op $bench::temp [dict create code 8] "[bench::signal_lines]\n$control"
bench::run op

# margin of each device, worst over the codes. An extracted device may have
# its drain and source the other way round, so vds counts by its size.
set margins [dict create]
set code {}
foreach line [split [bench::read_file [file join $bench::dir op.log]] \n] {
    if {[regexp {^code (\d+)$} $line -> code]} {
        continue
    }
    if {[regexp {^@n\.(\S+)\.nsg13\w+\[(vds|vdss)\] = (\S+)$} $line -> path what value]} {
        set $what $value
        if {$what eq "vdss"} {
            set value [expr {abs($vds) - $vdss}]
            if {![dict exists $margins $path] || $value < [lindex [dict get $margins $path] 0]} {
                dict set margins $path [list $value $code]
            }
        }
    }
}
if {[dict size $margins] != [llength $checked]} {
    error "op: [dict size $margins] margins read for [llength $checked] devices"
}

# supply current by block, and what no MOS on vdd accounts for
set total {}
set blocks [dict create]
foreach line [split [bench::read_file [file join $bench::dir op.log]] \n] {
    if {[regexp {^vdd#branch = (\S+)$} $line -> value]} {
        set total [expr {-$value}]
    } elseif {[regexp {^@n\.xdut\.xcore\.([^.]+)\.\S+\[ide\] = (\S+)$} $line -> block value]} {
        if {![dict exists $blocks $block]} {
            dict set blocks $block 0.0
        }
        dict set blocks $block [expr {[dict get $blocks $block] + abs($value)}]
    }
}
if {$total eq {} || [dict size $blocks] == 0} {
    error "op: no supply current read at code 8"
}
set counted 0.0
foreach block [lsort [dict keys $blocks]] {
    set counted [expr {$counted + [dict get $blocks $block]}]
    puts [format "supply %-8s %7.4f mA" $block [expr {1000 * [dict get $blocks $block]}]]
}
puts [format "supply %-8s %7.4f mA" rest [expr {1000 * ($total - $counted)}]]
puts [format "supply %-8s %7.4f mA" total [expr {1000 * $total}]]

set ranked [lsort -real -index 1 [lmap {path entry} $margins {list $path [lindex $entry 0] [lindex $entry 1]}]]
foreach entry [lrange $ranked 0 9] {
    puts [format "margin %-36s %7.3f V at code %s" {*}$entry]
}
puts "devices checked: [llength $checked]"
gazalf::figure op_margin_v [lindex $ranked 0 1]
