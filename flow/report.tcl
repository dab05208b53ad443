# Slack at each corner, unrouted nets and antenna violations of the routed block,
# read by openroad from the flow's final database
set results $::env(FLOW_RESULTS)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $liberty/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $liberty/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# worst slack of each corner
foreach corner {slow fast} {
    foreach {kind delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
        if {[llength $paths] == 0} {
            error "no $kind path at the $corner corner"
        }
        set slack [tcl::mathfunc::min {*}[lmap path $paths {get_property $path slack}]]
        puts [format "%s_slack_%s_ns = %.3f" $kind $corner $slack]
    }
}

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net: [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
puts "antenna_nets = [check_antennas]"

# areas, fillers left out of the cells' own
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set die [$block getDieArea]
set cells 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE_SPACER"} {
        set cells [expr {$cells + [$master getWidth] * [$master getHeight] / $micron / $micron}]
    }
}
puts [format "core_area_um2 = %.1f" [expr {[$core dx] * [$core dy] / $micron / $micron}]]
puts [format "die_area_um2 = %.1f" [expr {[$die dx] * [$die dy] / $micron / $micron}]]
puts [format "die_width_um = %.2f" [expr {[$die dx] / $micron}]]
puts [format "die_height_um = %.2f" [expr {[$die dy] / $micron}]]
puts [format "cell_area_um2 = %.1f" $cells]
