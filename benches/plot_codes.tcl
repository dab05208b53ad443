# Cutoff against code on the model, from the sweep_codes runs at tt, slow and
# fast: plot_codes.tcl RUNS_DIR OUT.png TABLE.rst COMMAND
source [file join [file dirname [info script]] lib plot.tcl]

lassign $argv runs png table_path command
set corners {tt slow fast}
set curves {}
set rows {}
foreach corner $corners {
    set path [file join [plot::run_dir $runs $corner] codes.txt]
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    foreach line $lines {
        if {[string match #* $line]} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            error "plot_codes: $path: unreadable line '$line'"
        }
        lassign $line range code fc
        dict lappend cutoffs $corner,$range $fc
    }
}

set codes {}
for {set code 0} {$code < 16} {incr code} {lappend codes $code}
foreach range {1 0} fnom {500e3 100e3} name {{500 kHz} {100 kHz}} {
    foreach corner $corners {
        set fcs [dict get $cutoffs $corner,$range]
        if {[llength $fcs] != 16} {
            error "plot_codes: $corner range $range has [llength $fcs] codes, not 16"
        }
        lappend curves "$corner, $name" [list $codes [lmap fc $fcs {expr {$fc / $fnom}}]]
        set steps [gazalf::steps_pct $fcs]
        set low [lindex [gazalf::worst $steps min] 0]
        lappend rows [list $name $corner [format %.3f [expr {[lindex $fcs 0] / $fnom}]] \
            [format %.3f [expr {[lindex $fcs 8] / $fnom}]] [format %.3f [expr {[lindex $fcs 15] / $fnom}]] \
            [format %.2f $low] [format %.2f [lindex [gazalf::worst $steps max] 0]] \
            [expr {$low > 0 ? "yes" : "no"}]]
    }
}
plot::curves $png {Cutoff / nominal (model)} $curves --codes

set f [open $table_path w]
puts $f ".. Written by benches/plot_codes.tcl from the run below; do not edit.\n"
puts $f "Cutoff against code on the model\n================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "Cutoffs of the Verilog-A model over its nominal (500 or 100 kHz), from its"
puts $f "block runs at each corner. Steps are the rise of the cutoff from one code"
puts $f "to the next.\n"
puts $f ".. csv-table::\n   :header: Range, Corner, Code 0, Code 8, Code 15, Smallest step (%), Largest step (%), Monotonic\n"
foreach row $rows {
    puts $f "   [join $row {, }]"
}
close $f
