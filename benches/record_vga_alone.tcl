# Records a vga_alone run: record_vga_alone.tcl RUNS_DIR TABLE.rst COMMAND
lassign $argv runs table_path command
set corners {tt slow fast ss_3v0_hot ff_3v6_cold}
set names {gain_0 gain_7 share_rin_pct share_rf0_pct share_rf7_pct}

foreach corner $corners {
    set path [file join $runs $corner run.log]
    if {![file exists $path]} {
        error "record_vga_alone: no run at $corner ($path)"
    }
    set f [open $path]
    set log [read $f]
    close $f
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "record_vga_alone: no $name at $corner"
        }
        dict set figures $corner $name $value
    }
}

proc spread {figures corners name} {
    set values [lmap corner $corners {dict get $figures $corner $name}]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

set f [open $table_path w]
puts $f ".. Written by benches/record_vga_alone.tcl from the run below; do not edit.\n"
puts $f "The VGA alone over corners, temperature and supply\n==================================================\n"
puts $f "Run: ``$command`` on commit $::env(GAZALF_COMMIT), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n"
puts $f "The VGA with the bias cell, its inputs driven at the common mode, 2 pF on"
puts $f "each output, AC at 1 kHz. The share is the switch's drop over its"
puts $f "resistor's: the switch of Rf(0) and Rf(7), and the always-on switch in"
puts $f "series with Rin. The gain at setting 0 is -0.125 dB by design, because Rin"
puts $f "is 1.44% above Rf(0) to centre the whole at 9 dB.\n"
puts $f ".. csv-table::\n   :header: Corner, Gain setting 0 (dB), Gain setting 7 (dB), Share of Rin (%), Share of Rf(0) (%), Share of Rf(7) (%)\n"
foreach corner $corners {
    puts $f [format "   %s, %.4f, %.4f, %.3f, %.3f, %.3f" $corner {*}[lmap name $names {dict get $figures $corner $name}]]
}
puts $f [format "\nOver these corners the gain moves %.4f dB at setting 0 and %.4f dB at" \
    [spread $figures $corners gain_0] [spread $figures $corners gain_7]]
puts $f [format "setting 7, while the share of Rf(0) moves %.3f percentage points." [spread $figures $corners share_rf0_pct]]
close $f
