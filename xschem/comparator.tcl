# Writes xschem/comparator.sch: tclsh xschem/comparator.tcl xschem/comparator.sch
#
# The comparator's schematic is typed out from the table below, as the VGA's
# is. Edit the table and rerun; comparator.sch is never edited by hand.

source [file join [file dirname [info script]] table.tcl]

set ports {
    ipin inp ipin inn ipin clk opin q iopin vdd iopin vss
}

section "clock inverter" {
    M MCN nmos clkb clk vss vss 2 0.45 1 "drives the latch tail only"
    M MCP pmos clkb clk vdd vdd 4 0.45 1 "twice the nmos"
}

# matched pairs take their sizes from here, so the two halves cannot differ
set pair_w 160
set precharge_cap 12

# clk low holds fp and fn at vdd, which holds outp and outn at vss through
# MRP and MRN, with both tails off: no static current.
section "preamplifier" {
    M MT1 nmos tail clk  vss  vss 1 4 1 "weak tail switch, about 50 uA at tt, keeps the pair in moderate inversion"
    M M1P nmos fp   inp  tail vss $pair_w 4 16 "640 um2 a side for 0.39 mV of Vt mismatch"
    M M1N nmos fn   inn  tail vss $pair_w 4 16 "same as M1P"
    M MPP pmos fp   clk  vdd  vdd 2 0.45 1 "precharge of fp"
    M MPN pmos fn   clk  vdd  vdd 2 0.45 1 "same as MPP"
    C CFP fp vss $precharge_cap "220 fF holds fp within 0.15 V of vdd when the pair's channel forms"
    C CFN fn vss $precharge_cap "same as CFP"
}

section "latch" {
    M MT2 pmos top  clkb vdd  vdd 8 0.45 2 "latch tail switch"
    M MLPP pmos outp outn top vdd 8 2 1 "cross-coupled pmos, 16 um2 for 0.1 mV at the input"
    M MLPN pmos outn outp top vdd 8 2 1 "same as MLPP"
    M MLNP nmos outp outn vss vss 4 2 1 "cross-coupled nmos, 8 um2"
    M MLNN nmos outn outp vss vss 4 2 1 "same as MLNP"
    M MRP nmos outp fp   vss  vss 8 4 1 "holds outp low until fp falls; 32 um2, as its Vt mismatch reaches the input divided only by the preamplifier's gain of about 16"
    M MRN nmos outn fn   vss  vss 8 4 1 "same as MRP"
}

# Each latch output sees one inverter, in the same state before every
# decision, so the last decision leaves no load difference behind.
section "set-reset latch and output" {
    M MBPN nmos sb   outp vss vss 1 0.45 1 "outp buffer, set input"
    M MBPP pmos sb   outp vdd vdd 2 0.45 1 "twice the nmos"
    M MBNN nmos rb   outn vss vss 1 0.45 1 "outn buffer, reset input"
    M MBNP pmos rb   outn vdd vdd 2 0.45 1 "twice the nmos"
    M MSA  nmos qi   sb   ns1 vss 2 0.45 1 "NAND of sb and qib"
    M MSB  nmos ns1  qib  vss vss 2 0.45 1 "same as MSA"
    M MSC  pmos qi   sb   vdd vdd 2 0.45 1 "one of two in parallel"
    M MSD  pmos qi   qib  vdd vdd 2 0.45 1 "same as MSC"
    M MRA  nmos qib  rb   nr1 vss 2 0.45 1 "NAND of rb and qi"
    M MRB  nmos nr1  qi   vss vss 2 0.45 1 "same as MRA"
    M MRC  pmos qib  rb   vdd vdd 2 0.45 1 "one of two in parallel"
    M MRD  pmos qib  qi   vdd vdd 2 0.45 1 "same as MRC"
    M MON  nmos q    qib  vss vss 2 0.45 1 "output inverter"
    M MOP  pmos q    qib  vdd vdd 4 0.45 1 "twice the nmos"
    M MDN  nmos qd   qi   vss vss 2 0.45 1 "dummy of MON, loads qi as q loads qib"
    M MDP  pmos qd   qi   vdd vdd 4 0.45 1 "dummy of MOP"
}

set devices {}
set index 0
foreach {net load reason} {
    inp 20 "input route" inn 20 "input route" fp 10 "preamplifier output" fn 10 "preamplifier output"
    outp 5 "latch output" outn 5 "latch output" tail 10 "pair source" top 5 "latch tail"
    clk 20 "clock route" clkb 10 "clock line" q 20 "output route" qd 20 "matches q"
} {
    lappend devices P CW$index $net $load $reason
    incr index
}
section "wire loads" $devices

write_schematic [lindex $argv 0] $ports "Clocked comparator, double-tail latch" comparator.tcl
