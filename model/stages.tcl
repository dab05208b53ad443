# Writes the model's stages from the design's: tclsh model/stages.tcl OUT.spice
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gazalf_meas

set root [file dirname [file dirname [file normalize [info script]]]]
set cells {biquad_q1932 biquad_q0707 biquad_q0518}
set text {}
foreach cell $cells {
    set f [open [file join $root spice $cell.spice]]
    append text [read $f] \n
    close $f
}
set design [gazalf::spice_subckts $text]

set out [open [lindex $argv 0] w]
puts $out "* Stages of the Gazalf model, written by model/stages.tcl from spice/: do not edit."
puts $out "* They call the row cells of spice/biquad_q*.spice, which must be included too."
foreach cell $cells {
    puts $out [gazalf::model_stage $design $cell]
}
close $out
