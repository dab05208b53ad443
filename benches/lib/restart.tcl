# Writes a deck's circuit again with the operating point of its op as .nodeset:
# tclsh restart.tcl DECK NODES OUT, where NODES is what print all wrote.
# A deck runs it through ngspice's shell command and then sources OUT.

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require gazalf_meas

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice goes on after a failed shell command, so the failure is printed as
# an error line, which voids the run, and OUT is never written.
if {[catch {
    lassign $argv deck nodes out
    if {[llength $argv] != 3} {
        error "usage: restart.tcl DECK NODES OUT"
    }
    set text [gazalf::restart_deck [read_text $deck] [gazalf::nodesets [read_text $nodes]]]
    set channel [open $out w]
    puts $channel $text
    close $channel
} message]} {
    puts "Error: restart: $message"
    exit 1
}
