# psrr: trim search, then differential gain and supply gain at 100 kHz, at the
# filter's output and at stage 3's, at gain settings 0 and 7
source [file join [file dirname [info script]] lib bench.tcl]

set range $env(SIGNOFF_RANGE)
bench::probe_start_point
set body [string map [list {Vdd vdd 0 {vdd}} {Vdd vdd 0 DC {vdd} AC 0}] [bench::signal_lines]]
bench::open_probes $body {outp outn xdut.o3p xdut.o3n}
set code [bench::trim_code]

# make sweep-psrr sets GAZALF_PSRR_SWEEP for its plot from 1 kHz to 10 MHz
if {[info exists env(GAZALF_PSRR_SWEEP)] && $env(GAZALF_PSRR_SWEEP)} {
    set analysis "ac dec 20 1k 10meg"
} else {
    set analysis "ac lin 1 100k 100k"
}

# Gain setting 0 in the session of probes, whose start point it shares, and
# setting 7 in a deck of its own from the start point with the VGA's decoder
# set for it, since Newton from the decoder's setting-0 state fell into gmin
# stepping. The input's and the supply's AC levels are altered between the
# two runs of a setting, so no reset parses the deck again.
proc run_lines {name} {
    global analysis
    set raw [file join $bench::dir $name.raw]
    return "$analysis\nwrite $raw v(outp) v(outn) v(xdut.o3p) v(xdut.o3n)"
}
proc setting_lines {setting} {
    join [list [run_lines input_g$setting] "alter vsp acmag = 0\nalter vsn acmag = 0\nalter vdd acmag = 1" \
        [run_lines supply_g$setting]] \n
}

bench::session_do probes "[bench::case_lines $bench::temp $range $code][setting_lines 0]"
bench::session_close probes
set start $bench::nodeset
set bench::nodeset [bench::gain_start_point 7]
bench::deck psrr_g7 $bench::temp [dict create range $range code $code gain 7] \
    "$body\n.control\nsave outp outn xdut.o3p xdut.o3n\n[setting_lines 7]\necho bench_done\n.endc"
bench::run psrr_g7
set bench::nodeset $start

# differential gain in dB at 100 kHz
proc at_100k {name {pos v(outp)} {neg v(outn)}} {
    lassign [gazalf::diff_gain_db [file join $bench::dir $name.raw] $pos $neg] freqs gain
    if {[llength $freqs] == 1} {
        if {abs([lindex $freqs 0] / 100e3 - 1.0) > 1e-9} {
            error "psrr: $name.raw holds [lindex $freqs 0] Hz, not 100 kHz"
        }
        return [lindex $gain 0]
    }
    gazalf::interp $freqs $gain 100e3 -logx
}

gazalf::figure trim_code $code
foreach setting {0 7} suffix {{} _g7} {
    set gain [at_100k input_g$setting]
    set supply [at_100k supply_g$setting]
    set stage3 [at_100k input_g$setting v(xdut.o3p) v(xdut.o3n)]
    set supply3 [at_100k supply_g$setting v(xdut.o3p) v(xdut.o3n)]
    gazalf::figure gain${suffix}_100k_db $gain
    gazalf::figure supply_gain${suffix}_100k_db $supply
    gazalf::figure psrr${suffix}_db [expr {$gain - $supply}]
    gazalf::figure supply_gain_stage3${suffix}_db $supply3
    gazalf::figure psrr_stage3${suffix}_db [expr {$stage3 - $supply3}]
}
