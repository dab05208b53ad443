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

test supply-1.1 {devices with drain or source on a port, through both levels} -body {
    gazalf::net_devices [gazalf::spice_subckts $two_levels] outer xdut vss
} -result {{xdut.xone.xm1 sg13_hv_nmos} {xdut.xtwo.xm1 sg13_hv_nmos} {xdut.xm9 sg13_hv_nmos}}

set renamed {
.subckt leaf p q
XM1 q q p p sg13_hv_pmos w=1u l=1u
.ends
.subckt top vdd n m
Xa vdd n leaf
Xb m n leaf
XM2 n n m m sg13_hv_nmos w=1u l=1u
.ends
}

test supply-1.2 {a port followed under another local name, a like-named net elsewhere left out} -body {
    gazalf::net_devices [gazalf::spice_subckts $renamed] top x vdd
} -result {{x.xa.xm1 sg13_hv_pmos}}

test supply-2.1 {a net that is not a port fails} -body {
    gazalf::net_devices [gazalf::spice_subckts $two_levels] outer xdut a
} -returnCodes error -match glob -result {*a is not a port of outer*}

test supply-2.2 {an instance with too few nodes fails} -body {
    gazalf::net_devices [gazalf::spice_subckts ".subckt leaf p q\n.ends\n.subckt top vdd\nXa vdd leaf\n.ends\n"] top x vdd
} -returnCodes error -match glob -result {*1 nodes for the 2 ports of leaf*}

set stage {
.subckt stage inp inn outp outn vtune sel vdd vss
XR1P inp xp vss rppd w=2u l=20u b=1 m=1
XMTP xp vtune vgp vgp sg13_hv_pmos w=56u l=4u ng=4 m=1
XMTN xn vtune vgn vgn sg13_hv_pmos w=56u l=4u ng=4 m=1
XS1 xp sel xn vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1
XC1 xp xn cap_cmim w=60u l=60u m=1
Xota vgp vgn outp outn cmo cmi vcm ib vdd vss ota
.ends
}

test stage-1.1 {OTA and tune PMOS become Verilog-A devices, the rest stays} -body {
    gazalf::model_stage [gazalf::spice_subckts $stage] stage
} -result {.subckt stage_model inp inn outp outn vtune sel vdd vss
xr1p inp xp vss rppd w=2u l=20u b=1 m=1
nmtp xp vtune vgp stage_tune
nmtn xn vtune vgn stage_tune
xs1 xp sel xn vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1
xc1 xp xn cap_cmim w=60u l=60u m=1
nota vgp vgn outp outn stage_ota
.ends stage_model
}

test stage-1.2 {a PMOS whose gate is not vtune stays a transistor} -body {
    set text [gazalf::model_stage [gazalf::spice_subckts $stage] stage]
    list [string match "*xs1 xp sel xn vdd sg13_hv_pmos*" $text] [regexp -all {_tune\n} $text]
} -result {1 2}

test stage-2.1 {a stage without its OTA fails} -body {
    gazalf::model_stage [gazalf::spice_subckts [string map {{ ota} { amp}} $stage]] stage
} -returnCodes error -match glob -result {*0 OTA and 2 tune PMOS*}

test stage-2.2 {an OTA with a missing node fails} -body {
    gazalf::model_stage [gazalf::spice_subckts [string map {{ ib vdd} { vdd}} $stage]] stage
} -returnCodes error -match glob -result {*9 nodes, the OTA has 10*}

test stage-2.3 {unknown stage fails} -body {
    gazalf::model_stage [gazalf::spice_subckts $stage] nothing
} -returnCodes error -match glob -result {*no subcircuit nothing*}

set vga {
.subckt vga inp inn outp outn fbp fbn cmo cmi vcm ib sp sn gain2 gain1 gain0 vdd vss
XMIP foldn sp tail vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1
XMIN foldp sn tail vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1
XMT tail ib vss vss sg13_hv_nmos w=8u l=2u ng=2 m=1
XMSP foldp pb vdd vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
XMSN foldn pb vdd vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCP outp pc foldp vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMCN outn pc foldn vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMKP outp cmi vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMKN outn cmi vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMB ib ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XRSP outp vmid vss rppd w=0.5u l=100u m=1 b=4
XMC1 cmo vmid vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XRIP inp sp vss rppd w=0.5u l=70u m=1 b=0
XRF0 fbn r0 vss rppd w=0.5u l=70u m=1 b=0
XRF1 fbn r1 vss rppd w=0.5u l=99u m=1 b=0
XS0 r0 g0n sp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XS1 r1 g0b sp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XIA g0n gain0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XIB g0b g0n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCW1 foldp vss cparasitic C=30f
XCW2 sp vss cparasitic C=30f
.ends
}

test vga-1.1 {the OTA and its inner nets become one device, switches and resistors stay} -body {
    gazalf::model_vga [gazalf::spice_subckts $vga] vga
} -result {.subckt vga_model inp inn outp outn fbp fbn cmo cmi vcm ib sp sn gain2 gain1 gain0 vdd vss
nota sp sn outp outn vga_ota
xrip inp sp vss rppd w=0.5u l=70u m=1 b=0
xrf0 fbn r0 vss rppd w=0.5u l=70u m=1 b=0
xrf1 fbn r1 vss rppd w=0.5u l=99u m=1 b=0
xs0 r0 g0n sp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xs1 r1 g0b sp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xia g0n gain0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xib g0b g0n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xcw2 sp vss cparasitic c=30f
.ends vga_model
}

set vga_two_stage {
.subckt vga inp inn outp outn fbp fbn cmo cmi vcm ib sp sn gain2 gain1 gain0 vdd vss
XMIP x1n sp tail vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1
XMIN x1p sn tail vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1
XMT tail ib vss vss sg13_hv_nmos w=8u l=2u ng=2 m=1
XMB ib ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMKP x1p ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMKN x1n ib vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XM2P outp x1n vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 m=1
XM2N outn x1p vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 m=1
XM3P outp cmi vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM3N outn cmi vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XRZP x1n zp vss rppd w=0.5u l=3u m=1 b=0
XCCP zp outp cap_cmim w=20u l=20u m=1
XRIP inp rip vss rppd w=0.5u l=70u m=1 b=0
XMWP rip vdd sp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XRF0 fbn r0 vss rppd w=0.5u l=70u m=1 b=0
XS0 r0 d0 sp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XIA g0n gain0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XIB g1n gain1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XNA d0b g0n n0 vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XNB n0 g1n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XPA d0b g0n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XOA d0 d0b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCW1 d0 vss cparasitic C=20f
.ends
}

test vga-1.2 {Miller network goes with the OTA; replica switch, decoder and its inner node stay} -body {
    gazalf::model_vga [gazalf::spice_subckts $vga_two_stage] vga
} -result {.subckt vga_model inp inn outp outn fbp fbn cmo cmi vcm ib sp sn gain2 gain1 gain0 vdd vss
nota sp sn outp outn vga_ota
xrip inp rip vss rppd w=0.5u l=70u m=1 b=0
xmwp rip vdd sp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xrf0 fbn r0 vss rppd w=0.5u l=70u m=1 b=0
xs0 r0 d0 sp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xia g0n gain0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xib g1n gain1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xna d0b g0n n0 vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xnb n0 g1n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xpa d0b g0n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xoa d0 d0b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xcw1 d0 vss cparasitic c=20f
.ends vga_model
}

test vga-2.1 {a cell without the gain pins fails} -body {
    gazalf::model_vga [gazalf::spice_subckts [string map {{ gain2 gain1} { gain1}} $vga]] vga
} -returnCodes error -match glob -result {*has no port gain2*}

test vga-2.2 {a cell with too few OTA devices fails} -body {
    gazalf::model_vga [gazalf::spice_subckts ".subckt vga inp inn outp outn sp sn gain2 gain1 gain0 vdd vss\nXRIP inp sp vss rppd w=1u l=9u\n.ends\n"] vga
} -returnCodes error -match glob -result {*only 0 OTA devices*}

test vga-2.3 {unknown cell fails} -body {
    gazalf::model_vga [gazalf::spice_subckts $vga] nothing
} -returnCodes error -match glob -result {*no subcircuit nothing*}

cleanupTests
