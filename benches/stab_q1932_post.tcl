# stab_q1932: phase margins of the drawn stage's two loops, and the worse of them
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

proc load {name} {
    gazalf::ac_run [file join $::env(SIGNOFF_DIR) $name.raw]
}

lassign [load dm_v] freqs run1
lassign [load dm_i] - run2
set args {}
foreach plot [list $run1 $run2] {
    lappend args [gazalf::vec $plot i(vx1p)] [gazalf::vec $plot i(vx1n)] [gazalf::vec $plot v(o1p)] [gazalf::vec $plot v(o1n)]
}
set dm [gazalf::phase_margin $freqs [gazalf::tian_loop_gain_dm {*}$args]]

lassign [load cm_v] freqs run1
lassign [load cm_i] - run2
set cm [gazalf::phase_margin $freqs [gazalf::tian_loop_gain [gazalf::vec $run1 i(vxc)] [gazalf::vec $run1 v(cmo1)] \
    [gazalf::vec $run2 i(vxc)] [gazalf::vec $run2 v(cmo1)]]]

foreach {loop result} [list differential $dm common-mode $cm] {
    puts [format "%-12s %.1f deg, unity gain at %.4g Hz" $loop [dict get $result pm_deg] [dict get $result fu]]
}
gazalf::figure pm_deg [expr {min([dict get $dm pm_deg], [dict get $cm pm_deg])}]
