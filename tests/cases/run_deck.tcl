# Run a deck of this folder with ngspice in a scratch directory

set case_directory [file dirname [file normalize [info script]]]

# The decks use no kit models, so ngspice runs with -n to keep any user or
# local .spiceinit out. Edits go to a copy of the deck in the scratch
# directory.
proc run_deck {deck directory {edits {}}} {
    set channel [open [file join $::case_directory $deck]]
    set text [read $channel]
    close $channel

    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "run_deck: '$old' is not in $deck"
        }
        set text [string map [list $old $new] $text]
    }
    set channel [open [file join $directory $deck] w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b -n $deck 2>@1} log]
    cd $here
    if {$failed || [regexp -line {^Error|fatal error} $log]} {
        error "run_deck: ngspice failed on $deck:\n$log"
    }
    return $log
}
