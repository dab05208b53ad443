# Writes the model's stages from the design's: tclsh model/stages.tcl OUT.spice
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require gazalf_meas

set root [file dirname [file dirname [file normalize [info script]]]]
set cells {biquad_q1932 biquad_q0707 biquad_q0518}
set text {}
foreach path [concat [lmap cell $cells {file join $root spice $cell.spice}] \
        [list [file join $root build netlist vga.spice]]] {
    set f [open $path]
    append text [read $f] \n
    close $f
}
set design [gazalf::spice_subckts $text]

set out [open [lindex $argv 0] w]
puts $out "* Stages of the Gazalf model, written by model/stages.tcl from spice/ and the"
puts $out "* VGA's netlist: do not edit. They call the row cells of spice/biquad_q*.spice,"
puts $out "* which must be included too."
foreach cell $cells {
    puts $out [gazalf::model_stage $design $cell]
}
puts $out [gazalf::model_vga $design vga]
close $out
