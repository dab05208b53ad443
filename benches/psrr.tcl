# psrr: trim search, then differential gain and supply gain at 100 kHz, at the
# filter's output and at stage 3's, at gain settings 0 and 7
source [file join [file dirname [info script]] lib bench.tcl]

set range $env(SIGNOFF_RANGE)
bench::probe_start_point
set code [bench::trim_code]

# make sweep-psrr sets GAZALF_PSRR_SWEEP for its plot from 1 kHz to 10 MHz
if {[info exists env(GAZALF_PSRR_SWEEP)] && $env(GAZALF_PSRR_SWEEP)} {
    set analysis "ac dec 20 1k 10meg"
} else {
    set analysis "ac lin 1 100k 100k"
}

# One deck a gain setting, with the input's and the supply's AC levels altered
# between its two runs, so no reset parses it again. The deck of setting 7
# starts from the start point with the VGA's decoder set for setting 7, since
# Newton from the decoder's setting-0 state fell into gmin stepping.
proc run_lines {name} {
    global analysis
    set raw [file join $bench::dir $name.raw]
    return "$analysis\nwrite $raw v(outp) v(outn) v(xdut.o3p) v(xdut.o3n)"
}

set body [string map [list {Vdd vdd 0 {vdd}} {Vdd vdd 0 DC {vdd} AC 0}] [bench::signal_lines]]
set start $bench::nodeset
foreach setting {0 7} {
    if {$setting} {
        set lines [gazalf::gain_nodesets [lrange [split [string trim [bench::read_file $start]] \n] 1 end] \
            $setting $bench::vdd]
        set bench::nodeset [file join $bench::dir start_g$setting.spice]
        set f [open $bench::nodeset w]
        puts $f "* start point of this case at gain setting $setting, written by psrr.tcl\n[join $lines \n]"
        close $f
    }
    set control [join [list .control "save outp outn xdut.o3p xdut.o3n" \
        [run_lines input_g$setting] \
        "alter vsp acmag = 0\nalter vsn acmag = 0\nalter vdd acmag = 1" [run_lines supply_g$setting] \
        "echo bench_done" .endc] \n]
    bench::deck psrr_g$setting $bench::temp [dict create range $range code $code gain $setting] "$body\n$control"
    bench::run psrr_g$setting
}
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
