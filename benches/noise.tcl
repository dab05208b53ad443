# noise: trim search at 27 C, then input-referred .noise at the corner's temperature
source [file join [file dirname [info script]] lib bench.tcl]

set range $env(SIGNOFF_RANGE)
set fnom [bench::fnom $range]
set code [bench::trim_code]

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
append body ".control\nnoise v(outp,outn) Vdiff dec 20 10 $fnom 1\nsetplot noise2\nprint all\necho bench_done\n.endc"
bench::deck noise $bench::temp [dict create range $range code $code] $body
bench::run noise

set log [bench::read_file [file join $bench::dir noise.log]]
if {![regexp -line {^inoise_total = (\S+)} $log -> inoise]} {
    error "noise: no inoise_total in the log"
}
if {![regexp -line {^onoise_total = (\S+)} $log -> onoise]} {
    error "noise: no onoise_total in the log"
}

# largest contributors, as shares of the output noise power
set shares {}
foreach {- device value} [regexp -all -inline -line {^onoise_total_(\S+) = (\S+)$} $log] {
    lappend shares [list $device [expr {100.0 * ($value / $onoise) ** 2}]]
}
foreach entry [lrange [lsort -real -decreasing -index 1 $shares] 0 5] {
    puts [format "contributor %-40s %6.2f %% of output noise power" {*}$entry]
}
gazalf::figure trim_code $code
gazalf::figure vn_uvrms [expr {$inoise * 1e6}]
