# trim: code search at 27 C, then the trimmed cutoff from -40 to 85 C
source [file join [file dirname [info script]] lib bench.tcl]

set range $env(SIGNOFF_RANGE)
set fnom [bench::fnom $range]
bench::probe_start_point

# The code is searched in the high range and serves both ranges. At a
# nominal corner the sweep of every code in the high range is that search, and
# in the low range the code is found by bisection beside the low range's own
# sweep; the sweeps give the untrimmed cutoff, the steps and the end codes. A
# mismatch sample (the corner's models with _mismatch) is read only for the
# trimmed cutoff, so there the code is found by bisection alone and no range
# is swept.
set sample [regexp -line {^\.lib \S+ \w+_mismatch$} [bench::read_file $env(SIGNOFF_HEADER)]]
bench::open_probes {} {outp outn xdut.xcore.vcm}
if {$sample} {
    set code [bench::trim_code]
    puts "mismatch sample: code by bisection, no sweep of the 16 codes"
    # the bisection's first probe is code 8 in the high range
    if {$range} {
        lassign [bench::gain_db probe_c8.raw] freqs gain
        set untuned [expr {100.0 * ([gazalf::f3db $freqs $gain] / $fnom - 1.0)}]
    }
} elseif {$range} {
    lassign [bench::trim_search] code cutoffs
} else {
    set code [bench::trim_code]
    bench::run [bench::code_sweep sweep $range 27]
    set cutoffs [bench::sweep_cutoffs sweep]
}

# the chosen code at each temperature, in the session of probes
set errors {}
set gains {}
foreach temp {-40 27 85} {
    set name hold_[string map {- m} $temp]
    set text [bench::session_do probes "[bench::case_lines $temp $range $code]op\nprint v(xdut.xcore.vcm)\n[bench::ac_lines $name]"]
    lassign [bench::gain_db $name.raw] freqs gain
    set fc [gazalf::f3db $freqs $gain]
    lappend errors [expr {100.0 * abs($fc / $fnom - 1.0)}]
    puts "cutoff at $temp C: $fc Hz"
    foreach f $freqs g $gain {
        if {$f >= 10.0 && $f <= $fnom / 2.0} {lappend gains $g}
    }
    if {![regexp -line {v\(xdut\.xcore\.vcm\) = (\S+)} $text -> vcm]} {
        error "trim: no vcm in the $temp C run"
    }
    gazalf::figure vcm_[string map {- m} $temp]c_v $vcm
}
bench::session_close probes

gazalf::figure trim_code $code
gazalf::figure fc_err_pct [lindex [gazalf::worst $errors max] 0]
if {$sample && $range} {
    gazalf::figure fc_untuned_pct $untuned
}
if {!$sample} {
    set steps [gazalf::steps_pct $cutoffs]
    gazalf::figure fc_untuned_pct [expr {100.0 * ([lindex $cutoffs 8] / $fnom - 1.0)}]
    gazalf::figure step_min_pct [lindex [gazalf::worst $steps min] 0]
    gazalf::figure step_max_pct [lindex [gazalf::worst $steps max] 0]
    gazalf::figure fc_code0_hz [lindex $cutoffs 0]
    gazalf::figure fc_code15_hz [lindex $cutoffs 15]
}
gazalf::figure gain_trim_min_db [lindex [gazalf::worst $gains min] 0]
gazalf::figure gain_trim_max_db [lindex [gazalf::worst $gains max] 0]
