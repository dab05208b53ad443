# noise: trim search at 27 C, then input-referred .noise at the corner's temperature
source [file join [file dirname [info script]] lib bench.tcl]

set range $env(SIGNOFF_RANGE)
set fnom [bench::fnom $range]
bench::probe_start_point
bench::open_probes
set code [bench::trim_code]
bench::session_close probes

# The differential input comes from one source through an ideal balun, so
# inoise is referred to the differential input.
set body {
Vdd vdd 0 {vdd}
Vdiff diff 0 DC 0 AC 1
Vcm cm 0 1.65
Esp sp cm diff 0 0.5
Esn sn cm diff 0 -0.5
Xdut inp inn outp outn vref range_pin code3 code2 code1 code0 gain2 gain1 gain0 vdd 0 gazalf
}
# One deck a gain setting, the deck of setting 7 from the start point with the
# VGA's decoder set for it
set start $bench::nodeset
bench::deck noise_g0 $bench::temp [dict create range $range code $code] "$body.control
noise v(outp,outn) Vdiff dec 20 10 $fnom 1
setplot noise2
print all
noise v(outp,outn) Vdiff dec 20 10 10meg
echo \"wideband 0 = \$&onoise_total\"
echo bench_done
.endc"
bench::run noise_g0
set bench::nodeset [bench::gain_start_point 7]
bench::deck noise_g7 $bench::temp [dict create range $range code $code gain 7] "$body.control
noise v(outp,outn) Vdiff dec 20 10 $fnom
echo \"input 7 = \$&inoise_total\"
noise v(outp,outn) Vdiff dec 20 10 10meg
echo \"wideband 7 = \$&onoise_total\"
echo bench_done
.endc"
bench::run noise_g7
set bench::nodeset $start

set log [bench::read_file [file join $bench::dir noise_g0.log]]
append log \n [bench::read_file [file join $bench::dir noise_g7.log]]
if {![regexp -line {^inoise_total = (\S+)} $log -> inoise]} {
    error "noise: no inoise_total in the log"
}
if {![regexp -line {^onoise_total = (\S+)} $log -> onoise]} {
    error "noise: no onoise_total in the log"
}

foreach {label key} {wideband0 {wideband 0} input7 {input 7} wideband7 {wideband 7}} {
    if {![regexp -line "^$key = (\\S+)\$" $log -> value]} {
        error "noise: no '$key' line in the log"
    }
    set $label $value
}

# Largest contributors, as shares of the output noise power. ngspice prints
# each device's total and then its parts (_idid and the like) under longer
# names, so a name with a listed device before an underscore is a part.
set totals [dict create]
foreach {- device value} [regexp -all -inline -line {^onoise_total_(\S+) = (\S+)$} $log] {
    dict set totals $device $value
}
set shares {}
dict for {device value} $totals {
    set part 0
    foreach index [lsearch -all [split $device {}] _] {
        if {[dict exists $totals [string range $device 0 $index-1]]} {
            set part 1
            break
        }
    }
    if {!$part} {
        lappend shares [list $device [expr {100.0 * ($value / $onoise) ** 2}]]
    }
}
foreach entry [lrange [lsort -real -decreasing -index 1 $shares] 0 5] {
    puts [format "contributor %-40s %6.2f %% of output noise power" {*}$entry]
}
gazalf::figure trim_code $code
gazalf::figure vn_uvrms [expr {$inoise * 1e6}]
gazalf::figure vn_gain7_uvrms [expr {$input7 * 1e6}]
gazalf::figure out_10meg_gain0_mvrms [expr {$wideband0 * 1e3}]
gazalf::figure out_10meg_gain7_mvrms [expr {$wideband7 * 1e3}]
