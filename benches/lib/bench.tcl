# deck writing and ngspice runs for the command testbenches

lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

namespace eval bench {
    variable root [pwd]
    variable dir $::env(SIGNOFF_DIR)
    variable vdd $::env(SIGNOFF_VDD)
    variable temp $::env(SIGNOFF_TEMP)
    variable vref $::env(SIGNOFF_VREF)
    # .nodeset file of this case's start point, once start_point has run
    variable nodeset {}
    # open ngspice sessions: name to pipe and log
    variable sessions {}
}

proc bench::read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Corner header with the temperature replaced, so one corner can run at -40, 27 and 85 C.
proc bench::header {temp} {
    set text [read_file $::env(SIGNOFF_HEADER)]
    if {![regsub -line {^\.temp .*$} $text ".temp $temp" text]} {
        error "bench: the corner header has no .temp line"
    }
    return $text
}

# The fixture without the include of any cell that the netlist already holds,
# such as a drawn stage from its extraction
proc bench::fixture {} {
    variable root
    set netlist [string tolower [read_file $::env(SIGNOFF_NETLIST)]]
    set text {}
    foreach line [split [read_file [file join $root benches fixture.spice]] \n] {
        if {[regexp {^\.include \$ROOT/spice/(\w+)\.spice$} $line -> cell]
                && [regexp -line "^\\.subckt $cell\\s" $netlist]} {
            continue
        }
        lappend text [string map [list {$ROOT} $root] $line]
    }
    return [join $text \n]
}

# Every subcircuit that a deck of this bench sees
proc bench::subckts {} {
    variable root
    set text [read_file $::env(SIGNOFF_NETLIST)]
    foreach path [lsort [glob [file join $root spice *.spice]]] {
        append text \n [read_file $path]
    }
    gazalf::spice_subckts $text
}

# A deck: header, cells, fixture, the DUT and supply, then the given body.
proc bench::deck {name temp params body} {
    variable dir
    variable vdd
    variable vref
    variable nodeset
    set text "* $name\n[header $temp]\n.include $::env(SIGNOFF_NETLIST)\n[fixture]\n"
    append text ".param vdd=$vdd vref=$vref\n"
    if {$nodeset ne {}} {
        append text ".include $nodeset\n"
    }
    dict for {key value} $params {
        append text ".param $key=$value\n"
    }
    append text $body "\n.end\n"
    set path [file join $dir $name.sp]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}

# One ngspice run; its log must end with the bench_done marker and show no error.
proc bench::run {name} {
    variable dir
    set log [file join $dir $name.log]
    # line-buffered, so that a note on stderr never splits a printed line
    set status [catch {exec stdbuf -oL ngspice -b [file join $dir $name.sp] >& $log} message]
    set text [read_file $log]
    if {[set line [failed_line $text]] ne {}} {
        error "bench: $name: $line"
    }
    if {![string match *bench_done* $text]} {
        error "bench: $name: ngspice did not finish ($message)"
    }
}

# Lines of ngspice's output that void a run
proc bench::failed_line {text} {
    if {[regexp -line {^(Error|.*[Ff]atal|.*simulation\(s\) aborted|.*Timestep too small|.*doAnalyses:|.*no such command).*$} $text line]} {
        return $line
    }
    return {}
}

# A session: one ngspice in pipe mode on the deck NAME.sp, which parses the
# deck once and then runs the commands that session_do sends it, so that
# the runs of a search do not each parse the kit's models again. Everything
# it prints goes to NAME.log; a line that voids a run fails the bench.
proc bench::session_open {name} {
    variable dir
    variable sessions
    set log [open [file join $dir $name.log] w]
    # line-buffered, as in run, so that each marker comes as it is echoed
    set pipe [open "|stdbuf -oL -eL ngspice -p [file join $dir $name.sp] 2>@1" r+]
    fconfigure $pipe -buffering line
    dict set sessions $name [list $pipe $log]
    session_do $name {}
}

# Sends the commands and waits for their output, up to a marker echoed after
# them. ngspice's prompt echoes each command, marker included, on a line of
# its own, so the marker is known by a line that holds nothing else.
proc bench::session_do {name commands} {
    variable sessions
    lassign [dict get $sessions $name] pipe log
    puts $pipe "$commands\necho bench_step_end"
    set text {}
    while {[gets $pipe line] >= 0} {
        if {$line eq "bench_step_end"} {
            puts -nonewline $log $text
            flush $log
            if {[set line [failed_line $text]] ne {}} {
                error "bench: $name: $line"
            }
            return $text
        }
        append text $line \n
    }
    puts -nonewline $log $text
    close $log
    catch {close $pipe} message
    dict unset sessions $name
    error "bench: $name: ngspice ended in a session ($message)"
}

proc bench::session_close {name} {
    variable sessions
    session_do $name {echo bench_done}
    lassign [dict get $sessions $name] pipe log
    puts $pipe quit
    set text [read $pipe]
    puts -nonewline $log $text
    close $log
    dict unset sessions $name
    if {[catch {close $pipe} message]} {
        error "bench: $name: ngspice did not quit ($message)"
    }
}

# The operating point of this case at the given temperature and parameters,
# found from scratch (dynamic gmin stepping, some 1700 Newton iterations),
# then given as .nodeset to every later deck of the case, whose operating
# points then converge in some 20 iterations. A .nodeset is only where Newton
# starts: each deck still solves its own circuit to the usual tolerances.
proc bench::start_point {temp params} {
    variable dir
    variable nodeset
    set nodes [file join $dir start_nodes.txt]
    deck start $temp $params "[signal_lines]\n.control\nop\nprint all > $nodes\necho bench_done\n.endc"
    run start
    set lines [gazalf::nodesets [read_file $nodes]]
    set path [file join $dir start.spice]
    set f [open $path w]
    puts $f "* start point of this case, written by bench::start_point\n[join $lines \n]"
    close $f
    set nodeset $path
}

# The start point with the VGA's decoder set for a gain setting, written
# beside the case's start point, for a deck run at that setting: Newton from
# the decoder's state at setting 0 fell into gmin stepping.
proc bench::gain_start_point {setting} {
    variable dir
    variable nodeset
    variable vdd
    if {$nodeset eq {}} {
        error "bench: gain_start_point before start_point"
    }
    set lines [gazalf::gain_nodesets [lrange [split [string trim [read_file $nodeset]] \n] 1 end] $setting $vdd]
    set path [file join $dir start_g$setting.spice]
    set f [open $path w]
    puts $f "* start point of this case at gain setting $setting, written by bench::gain_start_point\n[join $lines \n]"
    close $f
    return $path
}

# Differential gain in dB from a raw file of an AC run with v(outp) and v(outn).
proc bench::gain_db {rawfile} {
    variable dir
    gazalf::diff_gain_db [file join $dir $rawfile]
}

proc bench::fnom {range} {
    expr {$range ? 500e3 : 100e3}
}

# Control lines of one AC run of the differential response, written to
# NAME.raw. 1 MHz lies above every cutoff that a code reaches in either range
# (at most 1.6 times the nominal). ngspice spreads a sweep's points evenly
# between its ends, so both ends lie on decades, to keep the points of the
# sweep from 10 Hz to 10 MHz.
proc bench::ac_lines {name {start 10}} {
    variable dir
    return "ac dec 100 $start 1meg\nwrite [file join $dir $name.raw] v(outp) v(outn)\n"
}

# Control lines of a run read for its cutoff alone. Its start, the decade two
# and a half decades under the nominal cutoff, moved no cutoff by more than
# 5e-5 % from that of a sweep from 10 Hz.
proc bench::cutoff_lines {name range} {
    ac_lines $name [expr {10 ** int(floor(log10([fnom $range]) - 2.5))}]
}

proc bench::signal_lines {} {
    return {
Vdd vdd 0 {vdd}
Vsp sp 0 DC 1.65 AC 0.5
Vsn sn 0 DC 1.65 AC -0.5
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf
}
}

# Cutoff at every code, one ngspice run. The code pins' sources are set as the
# parameter code sets them in the fixture, so no reset parses the deck again.
proc bench::code_sweep {name range temp} {
    variable vdd
    set control ".control\nsave outp outn\n"
    for {set code 0} {$code < 16} {incr code} {
        foreach bit [split [format %04b $code] {}] pin {3 2 1 0} {
            append control "alter vc$pin dc = [expr {$bit * $vdd}]\n"
        }
        append control [cutoff_lines ${name}_c$code $range]
    }
    append control "echo bench_done\n.endc"
    deck $name $temp [dict create range $range code 8] "[signal_lines]\n$control"
    return $name
}

proc bench::sweep_cutoffs {name} {
    set cutoffs {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [gain_db ${name}_c$code.raw] freqs gain
        lappend cutoffs [gazalf::f3db $freqs $gain]
    }
    return $cutoffs
}

# The trim: the code picked at 27 C in the high range, used in both ranges.
proc bench::trim_search {} {
    run [code_sweep search 1 27]
    set cutoffs [sweep_cutoffs search]
    set codes {}
    for {set code 0} {$code < 16} {incr code} {lappend codes $code}
    return [list [gazalf::trim_pick $codes $cutoffs [fnom 1]] $cutoffs]
}

# Control lines that set the conditions of a case in a session: the code and
# range pins' sources as the parameters code and range set them in the
# fixture, and the temperature. ngspice's option temp moves the OSDI models
# too: a trim case's hold runs at -40 and 85 C after one at 27 C gave the raw
# files of the decks with .temp, to the last bit.
proc bench::case_lines {temp range code} {
    variable vdd
    set lines "option temp=$temp\nalter vrange dc = [expr {$range * $vdd}]\n"
    foreach bit [split [format %04b $code] {}] pin {3 2 1 0} {
        append lines "alter vc$pin dc = [expr {$bit * $vdd}]\n"
    }
    return $lines
}

# The cutoff of one code at 27 C in the high range, from an AC run in the
# session of probes
proc bench::probe_cutoff {code} {
    set name probe_c$code
    session_do probes "[case_lines 27 1 $code][cutoff_lines $name 1]"
    lassign [gain_db $name.raw] freqs gain
    gazalf::f3db $freqs $gain
}

# The start point for a case of probes: the first probe's conditions, code 8
# (the bisection's first) in the high range at 27 C
proc bench::probe_start_point {} {
    start_point 27 [dict create range 1 code 8]
}

# The session of probes: the probes' conditions, the given signal lines and
# saved nodes, from the probes' start point. A bench runs its trim search in
# it and then its own analyses at other conditions (case_lines), where they
# share its start point, and closes it.
proc bench::open_probes {{body {}} {saves {outp outn}}} {
    if {$body eq {}} {
        set body [signal_lines]
    }
    deck probes 27 [dict create range 1 code 8] "$body\n.control\nsave $saves\n.endc"
    session_open probes
}

# The trim code alone, by bisection in the open session of probes: five AC
# runs or so in place of the sixteen codes of trim_search, for the benches
# that need only the code.
proc bench::trim_code {} {
    set codes {}
    for {set code 0} {$code < 16} {incr code} {lappend codes $code}
    lassign [gazalf::trim_bisect bench::probe_cutoff $codes [fnom 1]] code asked
    puts "trim code $code from $asked AC runs"
    return $code
}

