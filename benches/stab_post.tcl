# stab: phase margin of every loop from the Tian probe runs
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

proc load {name} {
    gazalf::ac_run [file join $::env(SIGNOFF_DIR) $name.raw]
}

proc margin {figure label T freqs} {
    set result [gazalf::phase_margin $freqs $T]
    puts [format "%-10s unity gain at %.4g Hz" $label [dict get $result fu]]
    gazalf::figure $figure [dict get $result pm_deg]
}

proc single_loops {table} {
    foreach {name loop node figure} $table {
        lassign [load ${name}_v] freqs run1
        lassign [load ${name}_i] - run2
        set T [gazalf::tian_loop_gain [gazalf::vec $run1 i(vx$loop)] [gazalf::vec $run1 v($node)] \
            [gazalf::vec $run2 i(vx$loop)] [gazalf::vec $run2 v($node)]]
        margin $figure $name $T $freqs
    }
}

# The deck measures the bias and servo loops when no range is given, and
# the differential and common-mode loops when one is.
if {![info exists env(SIGNOFF_RANGE)]} {
    single_loops {
        b b bias_o pm_bias_deg
        s0 s servo_o pm_bias_deg  s8 s servo_o pm_bias_deg  s15 s servo_o pm_bias_deg
        v0 v vi_o pm_bias_deg  v8 v vi_o pm_bias_deg  v15 v vi_o pm_bias_deg
        l0 l lv_o pm_bias_deg  l8 l lv_o pm_bias_deg  l15 l lv_o pm_bias_deg
    }
    exit
}

foreach {name stage outp outn} {
    biquad1 1 o1p o1n  biquad2 2 o2p o2n  biquad3 3 o3p o3n  vga 4 outp outn  vga_g7 4_g7 outp outn
} {
    set loop [string index $stage 0]
    lassign [load dm${stage}_v] freqs run1
    lassign [load dm${stage}_i] - run2
    set args {}
    foreach plot [list $run1 $run2] {
        lappend args [gazalf::vec $plot i(vx${loop}p)] [gazalf::vec $plot i(vx${loop}n)] \
            [gazalf::vec $plot v($outp)] [gazalf::vec $plot v($outn)]
    }
    margin pm_dm_deg $name [gazalf::tian_loop_gain_dm {*}$args] $freqs
}

single_loops {
    c1 c1 cmo1 pm_cm_deg  c2 c2 cmo2 pm_cm_deg  c3 c3 cmo3 pm_cm_deg
    c4 c4 cmo4 pm_cm_deg  c4_g7 c4 cmo4 pm_cm_deg
    c4a c4a cmo4a pm_cm_deg  c4a_g7 c4a cmo4a pm_cm_deg
}
