# thd: harmonics of the differential output over the last two tone periods
lappend auto_path [file join [pwd] tcl]
package require gazalf_meas

set ftone [expr {($env(SIGNOFF_RANGE) ? 500e3 : 100e3) / 5.0}]
set plot [gazalf::raw_plot [gazalf::raw_read [file join $env(SIGNOFF_DIR) thd.raw]] "Transient*"]
set differential {}
foreach p [gazalf::vec $plot v(outp)] n [gazalf::vec $plot v(outn)] {
    lappend differential [expr {$p - $n}]
}
set result [gazalf::thd [gazalf::vec $plot time] $differential $ftone -cycles 2 -harmonics 9]
gazalf::figure thd_db [dict get $result thd_db]
gazalf::figure vout_vpp [expr {2.0 * [dict get $result fund_peak]}]
