# Writes a deck's circuit again with the operating point of its op as .nodeset:
# tclsh restart.tcl DECK NODES OUT [SETTING SUPPLY], where NODES is what print
# all wrote. With SETTING, the VGA's gain decoder starts at that setting.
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
    lassign $argv deck nodes out setting supply
    if {[llength $argv] ni {3 5}} {
        error "usage: restart.tcl DECK NODES OUT \[SETTING SUPPLY\]"
    }
    set lines [gazalf::nodesets [read_text $nodes]]
    if {$setting ne {}} {
        set lines [gazalf::gain_nodesets $lines $setting $supply]
    }
    set text [gazalf::restart_deck [read_text $deck] $lines]
    set channel [open $out w]
    puts $channel $text
    close $channel
} message]} {
    puts "Error: restart: $message"
    exit 1
}
