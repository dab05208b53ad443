# Comparator bench: tclsh benches/comparator.tcl ?-crossings? RUN_DIR ?TABLE.rst COMMAND?
#
# Runs benches/comparator.sp on nominal devices at tt, slow and fast, then
# finds the input-referred offset of every mismatch sample by bisection, in
# one ngspice session a sample. With -crossings it runs the deck alone at
# the crossings of the corners. Prints figures as "name = number"; with a
# table path it also records them in doc/results.

lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

set crossings [expr {[lindex $argv 0] eq "-crossings"}]
lassign [lrange $argv $crossings end] dir table_path command
if {$dir eq {}} {
    error "usage: tclsh benches/comparator.tcl ?-crossings? RUN_DIR ?TABLE.rst COMMAND?"
}
set root [pwd]
set dir [file normalize $dir]
set netlist [file join $root build netlist comparator.spice]
if {![file exists $netlist]} {
    error "comparator: no $netlist (make netlist)"
}
file mkdir $dir

set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

# corners and sample counts
set corners {
    tt   {mos tt res typ cap typ hbt typ dio tt vdd 3.3 temp 27 samples 30}
    slow {mos ss res wcs cap wcs hbt wcs dio ss vdd 3.0 temp -40 samples 6}
    fast {mos ff res bcs cap bcs hbt bcs dio ff vdd 3.6 temp 85 samples 6}
}
if {$crossings} {
    set corners {
        ff_3v0_hot                {mos ff res bcs cap bcs hbt bcs dio ff vdd 3.0 temp 85 samples 0}
        ss_3v0_cold_fast_passives {mos ss res bcs cap bcs hbt bcs dio ss vdd 3.0 temp -40 samples 0}
        ff_3v6_hot_slow_passives  {mos ff res wcs cap wcs hbt wcs dio ff vdd 3.6 temp 85 samples 0}
        sf                        {mos sf res typ cap typ hbt typ dio tt vdd 3.3 temp 27 samples 0}
        fs                        {mos fs res typ cap typ hbt typ dio tt vdd 3.3 temp 27 samples 0}
    }
}

# bisection bracket and steps: 20 mV / 2^11, about 10 uV at the end
set bracket {-10e-3 10e-3}
set steps 11

# One thread a run, and the kit's OSDI models
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset ng_nomodcheck"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $f "osdi $osdi/$model.osdi"
}
close $f
set ::env(SPICE_USERINIT_DIR) $dir

proc read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc header {corner seed} {
    set c [dict get $::corners $corner]
    set suffix [expr {$seed > 0 ? "_mismatch" : ""}]
    set text ""
    append text ".lib $::models/cornerMOSlv.lib mos_[dict get $c mos]$suffix\n"
    append text ".lib $::models/cornerMOShv.lib mos_[dict get $c mos]$suffix\n"
    append text ".lib $::models/cornerRES.lib res_[dict get $c res]$suffix\n"
    append text ".lib $::models/cornerCAP.lib cap_[dict get $c cap]$suffix\n"
    append text ".lib $::models/cornerHBT.lib hbt_[dict get $c hbt]$suffix\n"
    append text ".lib $::models/cornerDIO.lib dio_[dict get $c dio]\n"
    append text ".option seed=[expr {max($seed, 1)}] method=gear reltol=1e-4 gmin=1e-10 rshunt=1e12\n"
    append text ".temp [dict get $c temp]\n.param vdd=[dict get $c vdd]\n"
    append text ".include $::netlist\n"
}

# The bench deck without its title, whole or up to its control section
set bench_lines [lrange [split [read_file [file join $root benches comparator.sp]] \n] 1 end]
set bench_body [join $bench_lines \n]
set bench_circuit [join [lrange $bench_lines 0 [lsearch -exact $bench_lines .control]-1] \n]

proc write_deck {name title text} {
    set path [file join $::dir $name.sp]
    set f [open $path w]
    puts $f "$title\n$text\n.end"
    close $f
    return $path
}

# Lines of ngspice's output that void a run
proc failed_line {text} {
    if {[regexp -line {^(Error|.*[Ff]atal|.*simulation\(s\) aborted|.*Timestep too small|.*doAnalyses:|.*no such command).*$} $text line]} {
        return $line
    }
    return {}
}

set runs 0

proc run_batch {name} {
    incr ::runs
    set log [file join $::dir $name.log]
    set status [catch {exec stdbuf -oL ngspice -b [file join $::dir $name.sp] >& $log} message]
    set text [read_file $log]
    if {[set line [failed_line $text]] ne {}} {
        error "comparator: $name: $line"
    }
    if {![string match *bench_done* $text]} {
        error "comparator: $name: ngspice did not finish ($message)"
    }
    return $text
}

# Sessions: ngspice in pipe mode parses the deck once, then runs what
# session_do sends it, up to a marker echoed after the commands.
proc session_open {name} {
    incr ::runs
    set ::session_log [open [file join $::dir $name.log] w]
    set ::session [open "|stdbuf -oL -eL ngspice -p [file join $::dir $name.sp] 2>@1" r+]
    fconfigure $::session -buffering line
    session_do {}
}

proc session_do {commands} {
    puts $::session "$commands\necho bench_step_end"
    set text {}
    while {[gets $::session line] >= 0} {
        if {$line eq "bench_step_end"} {
            puts -nonewline $::session_log $text
            if {[set line [failed_line $text]] ne {}} {
                error "comparator: session: $line"
            }
            return $text
        }
        append text $line \n
    }
    puts -nonewline $::session_log $text
    close $::session_log
    catch {close $::session} message
    error "comparator: ngspice ended in a session ($message)"
}

proc session_close {} {
    puts $::session quit
    puts -nonewline $::session_log [read $::session]
    close $::session_log
    if {[catch {close $::session} message]} {
        error "comparator: ngspice did not quit ($message)"
    }
}

# Control lines that set the two inputs' first and second values
proc input_lines {vcm first second} {
    set lines {}
    foreach source {vp vn} sign {1 -1} {
        set v1 [expr {$vcm + $sign * $first / 2.0}]
        set v2 [expr {$vcm + $sign * $second / 2.0}]
        append lines "alter @$source\[pulse\] = \[ $v1 $v2 1u 10n 10n 10 20 \]\n"
    }
    return $lines
}

# q read 200 ns after a rising clock edge; a q that sits between a quarter
# and three quarters of vdd there counts as undecided and fails the bench
proc q_level {text name vdd} {
    set q [dict get [gazalf::printed_figures $text [list $name]] $name]
    if {$q > 0.75 * $vdd} {
        return 1
    } elseif {$q < 0.25 * $vdd} {
        return 0
    }
    error "comparator: $name at $q V is undecided"
}

# One strobe on a constant differential input
proc decide {vdd input} {
    set text [session_do "[input_lines 1.65 $input $input]tran 0.1n 0.61u 0 1n
meas tran q_end find v(q) at=0.6u
echo \"q_end = \$&q_end\"
destroy all"]
    q_level $text q_end $vdd
}

# Two strobes: a large input of one sign, then the threshold plus a small
# input of the other. Returns whether both decisions are right, and the
# kickback of the second strobe at its peak and from 100 ns after each edge.
proc second_strobe {vdd offset sign} {
    set text [session_do "[input_lines 1.65 [expr {-$sign * 0.1}] [expr {$offset + $sign * 1e-4}]]tran 0.1n 2.4u 0 1n
meas tran q_first find v(q) at=0.6u
meas tran q_second find v(q) at=1.6u
echo \"q_first = \$&q_first\"
echo \"q_second = \$&q_second\"
let kick = abs(v(inp) - v(inn) - v(src_p) + v(src_n))
meas tran kick_peak max kick from=1.4u to=2.4u
meas tran kick_rise_late max kick from=1.5u to=1.9u
meas tran kick_fall_late max kick from=2.0u to=2.4u
echo \"kick_peak = \$&kick_peak\"
echo \"kick_late = \$&kick_rise_late \$&kick_fall_late\"
destroy all"]
    set want [expr {$sign > 0}]
    set right [expr {[q_level $text q_first $vdd] == !$want && [q_level $text q_second $vdd] == $want}]
    if {![regexp -line {^kick_late = (\S+) (\S+)$} $text -> rise fall]} {
        error "comparator: no kick_late line"
    }
    set peak [dict get [gazalf::printed_figures $text kick_peak] kick_peak]
    gazalf::check_numbers comparator "kickback" [list $rise $fall]
    list $right $peak [expr {max($rise, $fall)}]
}

# nominal runs
set figures [dict create]
set cases {pos1500 neg1500 pos1800 neg1800}
set per_case {right delay_ns kick_peak_mv kick_100ns_mv over_vdd_mv average_ua clk_ua}
dict for {corner c} $corners {
    write_deck nominal_$corner "Gazalf comparator at $corner" "[header $corner 0]$bench_body"
    set text [run_batch nominal_$corner]
    set names {kick_idle_uv idle_na cin_pf}
    foreach figure $per_case {
        foreach case $cases {
            lappend names ${figure}_$case
        }
    }
    set printed [gazalf::printed_figures $text $names]
    dict set figures $corner wrong_decisions [expr {4 - [tcl::mathop::+ {*}[lmap case $cases {dict get $printed right_$case}]]}]
    foreach {name figure} {delay_max_ns delay_ns kick_peak_mv kick_peak_mv kick_100ns_mv kick_100ns_mv
            over_vdd_mv over_vdd_mv average_ua average_ua clk_ua clk_ua} {
        dict set figures $corner $name [lindex [gazalf::worst [lmap case $cases {dict get $printed ${figure}_$case}] max] 0]
    }
    dict set figures $corner kick_idle_uv [dict get $printed kick_idle_uv]
    dict set figures $corner idle_na [dict get $printed idle_na]
    dict set figures $corner cin_pf [dict get $printed cin_pf]
}

# offset with mismatch
set decisions 0
dict for {corner c} $corners {
    if {[dict get $c samples] == 0} {
        continue
    }
    set vdd [dict get $c vdd]
    set offsets {}
    set memory_wrong 0
    set kick_peaks {}
    set kick_lates {}
    for {set seed 1} {$seed <= [dict get $c samples]} {incr seed} {
        set name offset_${corner}_seed$seed
        write_deck $name "Gazalf comparator offset at $corner, seed $seed" \
            "[header $corner $seed]$bench_circuit\n.control\nsave q inp inn src_p src_n\n.endc"
        session_open $name
        lassign [gazalf::threshold_bisect [list decide $vdd] {*}$bracket $steps] offset asked
        incr decisions $asked
        foreach sign {1 -1} {
            lassign [second_strobe $vdd $offset $sign] right peak late
            if {!$right} {
                incr memory_wrong
            }
            lappend kick_peaks $peak
            lappend kick_lates $late
        }
        session_close
        lappend offsets $offset
    }
    lassign [gazalf::mean_sigma $offsets] mean sigma
    set worst [lindex [gazalf::worst [lmap offset $offsets {expr {abs($offset)}}] max] 0]
    dict set figures $corner offset_mean_mv [expr {1e3 * $mean}]
    dict set figures $corner offset_sigma_mv [expr {1e3 * $sigma}]
    dict set figures $corner offset_worst_mv [expr {1e3 * $worst}]
    dict set figures $corner memory_wrong $memory_wrong
    dict set figures $corner mismatch_kick_peak_mv [expr {1e3 * [lindex [gazalf::worst $kick_peaks max] 0]}]
    dict set figures $corner mismatch_kick_100ns_mv [expr {1e3 * [lindex [gazalf::worst $kick_lates max] 0]}]
    dict set figures $corner offsets_mv [lmap offset $offsets {format %.4f [expr {1e3 * $offset}]}]
}

# CPU time of the ngspice runs, every one of them waited for by now
set stat [read_file /proc/self/stat]
set fields [split [string range $stat [string last ) $stat]+2 end]]
set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
set cpu_seconds [expr {$ticks / double([exec getconf CLK_TCK])}]

set names {wrong_decisions delay_max_ns kick_peak_mv kick_100ns_mv kick_idle_uv over_vdd_mv idle_na average_ua clk_ua cin_pf
    offset_mean_mv offset_sigma_mv offset_worst_mv memory_wrong mismatch_kick_peak_mv mismatch_kick_100ns_mv}
dict for {corner values} $figures {
    foreach name $names {
        if {[dict exists $values $name]} {
            gazalf::figure ${corner}_$name [dict get $values $name]
        }
    }
}
gazalf::figure ngspice_runs $runs
gazalf::figure decisions $decisions
gazalf::figure cpu_seconds $cpu_seconds %.1f

# targets: corner (or * for every corner), figure, at most
set targets {
    * wrong_decisions 0
    * memory_wrong 0
    * delay_max_ns 200
    * kick_100ns_mv 0.5
    * mismatch_kick_100ns_mv 0.5
    * kick_idle_uv 1
    tt idle_na 10
    tt offset_sigma_mv 0.7
}
set missed {}
foreach {where name limit} $targets {
    dict for {corner values} $figures {
        if {[string match $where $corner] && [dict exists $values $name] && [dict get $values $name] > $limit} {
            lappend missed "${corner}_$name [dict get $values $name] over $limit"
        }
    }
}

if {$table_path ne {}} {
    set commit [expr {[info exists ::env(GAZALF_COMMIT)] ? $::env(GAZALF_COMMIT) : "unknown"}]
    set f [open $table_path w]
    puts $f ".. Written by benches/comparator.tcl from the run below; do not edit.\n"
    if {$crossings} {
        puts $f "The comparator alone at the crossings of the corners\n====================================================\n"
    } else {
        puts $f "The comparator alone\n====================\n"
    }
    puts $f "The comparator reads the sign of outp - outn during an offset calibration."
    puts $f "It is a double-tail latch: a dynamic preamplifier (input pair M1P/M1N on a"
    puts $f "weak tail switch, fp and fn precharged to vdd) drives a cross-coupled latch"
    puts $f "through the reset devices MRP/MRN, and a NAND set-reset latch holds q from"
    puts $f "one rising clock edge to the next. While clk is low, fp and fn sit at vdd,"
    puts $f "outp and outn at vss, and both tails are off, so the comparator draws only"
    puts $f "leakage and puts no charge on the filter's outputs. Every device is"
    puts $f "sg13_hv. The devices and the reason for each size are in the table of"
    puts $f "xschem/comparator.tcl.\n"
    puts $f ".. csv-table:: Ports\n   :header: Port, Level, Meaning\n"
    puts $f "   \"inp, inn\", \"1.5 to 1.8 V\", \"the filter's outputs outp and outn\""
    puts $f "   clk, 0 / vdd, \"latch clock: low resets and idles, a rising edge decides\""
    puts $f "   q, 0 / vdd, \"high when inp > inn at the last rising edge, held until the next\""
    puts $f "   \"vdd, vss\", \"3.3 V, 0 V\", supply\n"
    puts $f "Run: ``$command`` on commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]:"
    puts $f "$runs ngspice runs ($decisions strobes in the offset sessions), [format %.0f $cpu_seconds] CPU seconds.\n"
    puts $f "Each input is driven through 1 kOhm and 2 pF, clk through 1 kOhm with 1 ns"
    puts $f "edges at 1 MHz, and q drives 10 fF. The decision and delay are taken on"
    puts $f "nominal devices with 0.1 mV of input after a strobe on 100 mV of the other"
    puts $f "sign, at input common modes of 1.5 and 1.8 V. Kickback is the differential"
    puts $f "voltage across the inputs less that of the sources, over the strobe and the"
    puts $f "half period after each clock edge. The idle current is read 19 us after the"
    puts $f "last strobe, and the average over one whole period at 1 MHz. The clock's"
    puts $f "current is what its driver supplies at 1 MHz. The input capacitance is"
    puts $f "that of one input at 1 MHz with clk low, as the filter's output sees it in"
    puts $f "use, on top of its 2 pF load.\n"
    puts $f ".. csv-table:: Nominal devices, worst of the four cases\n   :header: Corner, Wrong decisions, Delay (ns), Kickback peak (mV), Kickback after 100 ns (mV), Kickback with clk low (uV), fp over vdd (mV), Idle (nA), Average at 1 MHz (uA), Clock driver (uA), Input capacitance (pF)\n"
    dict for {corner values} $figures {
        puts $f [format "   %s, %d, %.1f, %.3f, %.2e, %.2e, %.0f, %.2f, %.2f, %.3f, %.3f" $corner \
            {*}[lmap name {wrong_decisions delay_max_ns kick_peak_mv kick_100ns_mv kick_idle_uv over_vdd_mv idle_na average_ua clk_ua cin_pf} {dict get $values $name}]]
    }
    if {!$crossings} {
        puts $f "\nThe offset is the differential input at which q turns high, found by"
        puts $f "bisection from plus and minus 10 mV in $steps steps (10 uV) at 1.65 V of common"
        puts $f "mode. A memory check follows on each sample: 0.1 mV beyond its offset after"
        puts $f "100 mV of the other sign, both ways. The kickback of those strobes is the"
        puts $f "worst of the samples, with their own mismatch.\n"
        puts $f ".. csv-table:: Input-referred offset with mismatch, seeds 1 up to the sample count\n   :header: Corner, Samples, Mean (mV), Sigma (mV), Worst (mV), Memory checks failed, Kickback peak (mV), Kickback after 100 ns (mV)\n"
        dict for {corner values} $figures {
            puts $f [format "   %s, %d, %.3f, %.3f, %.3f, %d, %.3f, %.2e" $corner [dict get $corners $corner samples] \
                {*}[lmap name {offset_mean_mv offset_sigma_mv offset_worst_mv memory_wrong mismatch_kick_peak_mv mismatch_kick_100ns_mv} {dict get $values $name}]]
        }
        puts $f "\nOffsets at tt by seed (mV): [join [dict get $figures tt offsets_mv] {, }].\n"
    } else {
        puts $f ""
    }
    if {[llength $missed]} {
        puts $f "Missed: [join $missed {; }]."
    } elseif {$crossings} {
        puts $f "Every target was met: no wrong decision or memory, delay at most 200 ns,"
        puts $f "kickback under 0.5 mV from 100 ns after each clock edge and under 1 uV"
        puts $f "with clk low."
    } else {
        puts $f "Every target was met: no wrong decision or memory, delay at most 200 ns,"
        puts $f "kickback under 0.5 mV from 100 ns after each clock edge (with and without"
        puts $f "mismatch) and under 1 uV with clk low, idle current at most 10 nA and"
        puts $f "offset sigma at most 0.7 mV at tt."
    }
    close $f
}

if {[llength $missed]} {
    puts "missed: [join $missed {; }]"
    exit 1
}
