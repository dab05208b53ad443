# Start points: .nodeset lines from print all, and the deck that restarts from them

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set test_directory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_directory] tcl]
package require gazalf_meas
source [file join $test_directory cases run_deck.tcl]

customMatch relative {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc printed {path name} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)" [read_text $path] -> value]} {
        error "printed: no $name in $path"
    }
    return $value
}

set deck {* two resistors
v1 a 0 dc 2
r1 a mid 1k
r2 mid 0 1k

.control
op
print all
.endc
.end}

# Node voltages from print all
test nodesets-1.1 {node voltages, branch currents left out} -body {
    gazalf::nodesets "a = 2.000000e+00\nmid = 1.000000e+00\nv1#branch = -1.00000e-03\n" 1
} -result {{.nodeset v(a)=2.000000e+00} {.nodeset v(mid)=1.000000e+00}}

test nodesets-1.2 {negative values keep their sign} -body {
    gazalf::nodesets "xdut.o1p = -1.5e-01\n" 1
} -result {{.nodeset v(xdut.o1p)=-1.5e-01}}

test nodesets-1.7 {nodes at exactly 0 V and node 1 of a MIM capacitor left out} -body {
    gazalf::nodesets "a = 2.0\nfloat = 0.000000e+00\nlow = 1.9e-12\nxc.1 = 2.0\nxc.10 = 1.0\n" 1
} -result {{.nodeset v(a)=2.0} {.nodeset v(low)=1.9e-12} {.nodeset v(xc.10)=1.0}}

test nodesets-1.3 {a line that is no node voltage} -body {
    gazalf::nodesets "a = 2.0\nNo. of Data Rows : 1\n" 1
} -returnCodes error -result {nodesets: unparsed line 'No. of Data Rows : 1'}

test nodesets-1.4 {a value that is no number} -body {
    gazalf::nodesets "a = nan\n" 1
} -returnCodes error -result {nodesets: unparsed line 'a = nan'}

test nodesets-1.5 {too few nodes} -body {
    gazalf::nodesets "a = 2.0\nb = 1.0\n"
} -returnCodes error -result {nodesets: only 2 nodes, 100 or more expected}

test nodesets-1.6 {an empty dump} -body {
    gazalf::nodesets "" 1
} -returnCodes error -result {nodesets: only 0 nodes, 1 or more expected}

# Deck without its control block
test restart-1.1 {control block replaced by the nodesets} -body {
    gazalf::restart_deck $deck {{.nodeset v(mid)=1.0}}
} -result "* two resistors\nv1 a 0 dc 2\nr1 a mid 1k\nr2 mid 0 1k\n\n.nodeset v(mid)=1.0\n.end"

test restart-1.2 {control block without its end} -body {
    gazalf::restart_deck [string map {.endc {}} $deck] {}
} -returnCodes error -result {restart_deck: a .control block has no .endc}

test restart-1.3 {deck without .end} -body {
    gazalf::restart_deck [string map {.end\} \}} "$deck\}"] {}
} -returnCodes error -result {restart_deck: the deck has no .end line}

test restart-1.4 {nothing but a title} -body {
    gazalf::restart_deck "* title\n.end" {}
} -returnCodes error -result {restart_deck: the deck holds no circuit}

# The deck sources its own restart through benches/lib/restart.tcl, as the
# bench decks do, and its second op starts from the first one's solution.
set script [file join [file dirname $test_directory] benches lib restart.tcl]
set ladder [makeDirectory ladder]
run_deck diode_ladder.cir $ladder [list RESTART $script]

test restart-2.1 {the divider's node in the restart deck} -body {
    regexp -inline -line {^\.nodeset v\(mid\)=.*$} [read_text [file join $ladder restart.cir]]
} -result {{.nodeset v(mid)=1.000000e+00}}

test restart-2.2 {same solution after the restart} -body {
    expr {[printed [file join $ladder second.txt] v(end)] / [printed [file join $ladder first.txt] v(end)]}
} -match relative -result {1.0 1e-6}

test restart-2.3 {divider after the restart} -body {
    printed [file join $ladder second.txt] v(mid)
} -match relative -result {1.0 1e-9}

test restart-2.4 {fewer Newton iterations from the start point} -body {
    expr {[printed [file join $ladder second_iterations.txt] {Total iterations}]
        < [printed [file join $ladder first_iterations.txt] {Total iterations}]}
} -result 1

test restart-2.5 {missing node dump} -body {
    exec tclsh $script [file join $ladder restart.cir] [file join $ladder no_such_file.txt] [file join $ladder never.cir]
} -returnCodes error -match glob -result {Error: restart: couldn't open*}

# A start point of the VGA's decoder at setting 0: line 0 high, the other
# lines low, every bit low, stack 0 pulled down and stacks 3 and 1 up.
set decoder {}
foreach k {0 1 2 3 4 5 6 7} {
    lappend decoder ".nodeset v(xdut.xcore.x4.d$k)=[expr {$k == 0 ? 3.3 : 0}]"
    lappend decoder ".nodeset v(xdut.xcore.x4.d${k}b)=[expr {$k == 0 ? 0 : 3.3}]"
}
foreach b {0 1 2} {
    lappend decoder ".nodeset v(xdut.xcore.x4.g${b}n)=3.3" ".nodeset v(xdut.xcore.x4.g${b}b)=0"
}
lappend decoder ".nodeset v(xdut.xcore.x4.n3a)=2.7" ".nodeset v(xdut.xcore.x4.n0a)=0" ".nodeset v(xdut.xcore.x4.n1b)=2.6" \
    ".nodeset v(xdut.xcore.x4.n0b)=0" ".nodeset v(xdut.xcore.outp)=1.65"

proc nodeset_value {lines node} {
    foreach line $lines {
        if {[regexp "^\\.nodeset v\\($node\\)=(\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $node"
}

test gain-1.1 {setting 6: its line high, line 0 low, bits 1 and 2 set} -body {
    set lines [gazalf::gain_nodesets $decoder 6 3.0]
    lmap node {d6 d6b d0 d0b g0n g0b g1n g1b g2n g2b} {nodeset_value $lines xdut.xcore.x4.$node}
} -result {3.0 0 0 3.0 3.0 0 0 3.0 0 3.0}

test gain-1.2 {the chosen stack low, another at the start point's high level, analog nodes kept} -body {
    set lines [gazalf::gain_nodesets $decoder 3 3.3]
    lmap node {xdut.xcore.x4.n3a xdut.xcore.x4.n0a xdut.xcore.x4.n1b xdut.xcore.outp} {
        format %.3f [nodeset_value $lines $node]
    }
} -result {0.000 2.700 0.000 1.650}

test gain-1.3 {setting 1: both inner nodes of stack 0 high, each at its own level} -body {
    set lines [gazalf::gain_nodesets $decoder 1 3.3]
    lmap node {xdut.xcore.x4.n0b xdut.xcore.x4.n1b xdut.xcore.x4.n0a} {
        format %.3f [nodeset_value $lines $node]
    }
} -result {2.600 0.000 2.700}

test gain-2.3 {a start point with no high inner node fails} -body {
    gazalf::gain_nodesets [lsearch -all -inline -not $decoder *n1b*] 1 3.3
} -returnCodes error -match glob -result {*no inner node b of the decoder's stacks is high*}

test gain-2.1 {a setting out of range fails} -body {
    gazalf::gain_nodesets $decoder 8 3.3
} -returnCodes error -match glob -result {*setting '8' is not 0 to 7*}

test gain-2.2 {a start point without the decoder fails} -body {
    gazalf::gain_nodesets [lrange $decoder 4 end] 1 3.3
} -returnCodes error -match glob -result {*12 of the 16 decoder lines*}

cleanupTests
