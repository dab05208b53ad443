# Subcircuit reader and MOS device list

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas

set two_levels {
* two levels, one continued line
.subckt inner a b vdd vss
XM1 a b vss vss sg13_hv_nmos w=1u l=1u
XM2 a
+ b vdd vdd sg13_hv_pmos w=2u l=1u ng=2
XR1 a b vss rppd w=1u l=10u
.ends
.SUBCKT Outer in out vdd vss w=1u
Xone in out vdd vss inner
Xtwo out in vdd vss inner
XM9 out in vss vss sg13_hv_nmos w=4u l=1u
.ends outer
}

test subckts-1.1 {ports and lines, case folded} -body {
    set subckts [gazalf::spice_subckts $two_levels]
    list [lsort [dict keys $subckts]] [dict get $subckts outer ports] \
        [llength [dict get $subckts inner lines]]
} -result {{inner outer} {in out vdd vss} 3}

test subckts-1.2 {continuation joined to its line} -body {
    lindex [dict get [gazalf::spice_subckts $two_levels] inner lines] 1
} -result {xm2 a b vdd vdd sg13_hv_pmos w=2u l=1u ng=2}

test subckts-1.3 {first definition wins} -body {
    set text "$two_levels\n.subckt inner a b vdd vss\n.ends\n"
    llength [dict get [gazalf::spice_subckts $text] inner lines]
} -result 3

test subckts-2.1 {unclosed subcircuit fails} -body {
    gazalf::spice_subckts ".subckt half a b\nXM1 a b a a sg13_hv_nmos\n"
} -returnCodes error -match glob -result {*not closed*}

test subckts-2.2 {continuation at the start fails} -body {
    gazalf::spice_subckts "+ a b\n"
} -returnCodes error -match glob -result {*continuation*}

test devices-1.1 {paths through both levels, in order} -body {
    lmap device [gazalf::mos_devices [gazalf::spice_subckts $two_levels] outer xdut] {
        lindex $device 0
    }
} -result {xdut.xone.xm1 xdut.xone.xm2 xdut.xtwo.xm1 xdut.xtwo.xm2 xdut.xm9}

test devices-1.2 {cell, name, nets and model of a device} -body {
    lindex [gazalf::mos_devices [gazalf::spice_subckts $two_levels] outer xdut] 1
} -result {xdut.xone.xm2 inner xm2 a b vdd sg13_hv_pmos}

test devices-1.3 {resistors are left out} -body {
    llength [gazalf::mos_devices [gazalf::spice_subckts $two_levels] inner x]
} -result 2

test devices-2.1 {unknown top cell fails} -body {
    gazalf::mos_devices [gazalf::spice_subckts $two_levels] nothing xdut
} -returnCodes error -match glob -result {*no subcircuit nothing*}

test devices-2.2 {MOS with a missing node fails} -body {
    gazalf::mos_devices [gazalf::spice_subckts ".subckt bad a b\nXM1 a b a sg13_hv_nmos w=1u\n.ends\n"] bad x
} -returnCodes error -match glob -result {*3 nodes, not 4*}

cleanupTests
