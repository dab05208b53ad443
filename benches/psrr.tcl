# psrr: trim search, then differential gain and supply gain at 100 kHz
source [file join [file dirname [info script]] lib bench.tcl]

set range $env(SIGNOFF_RANGE)
bench::probe_start_point
set code [bench::trim_code]

set from_input [bench::signal_lines]
set from_supply [string map [list {Vdd vdd 0 {vdd}} {Vdd vdd 0 DC {vdd} AC 1} { AC 0.5} {} { AC -0.5} {}] $from_input]
set control ".control\nsave outp outn\nac dec 20 1k 10meg\nwrite [file join $bench::dir NAME.raw] v(outp) v(outn)\necho bench_done\n.endc"
foreach name {input supply} body [list $from_input $from_supply] {
    bench::deck $name $bench::temp [dict create range $range code $code] "$body\n[string map [list NAME $name] $control]"
    bench::run $name
}

lassign [bench::gain_db input.raw] freqs gain
lassign [bench::gain_db supply.raw] - supply_gain
set gain_100k [gazalf::interp $freqs $gain 100e3 -logx]
set supply_100k [gazalf::interp $freqs $supply_gain 100e3 -logx]
gazalf::figure trim_code $code
gazalf::figure gain_100k_db $gain_100k
gazalf::figure supply_gain_100k_db $supply_100k
gazalf::figure psrr_db [expr {$gain_100k - $supply_100k}]
