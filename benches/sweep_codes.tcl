# sweep_codes: block runs at the corner, then the cutoff of the model at every code in both ranges
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib model.tcl]

model::build
set pairs {}
foreach range {1 0} {
    for {set code 0} {$code < 16} {incr code} {
        lappend pairs $range $code
    }
}
model::filter codes $pairs {outp outn} {dec 50 10 10meg}

set table [open [file join $bench::dir codes.txt] w]
puts $table "# range code cutoff_hz, model at $env(SIGNOFF_CORNER)"
foreach range {1 0} {
    set cutoffs {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [bench::gain_db codes_r${range}_c${code}_g0.raw] freqs gain
        lappend cutoffs [gazalf::f3db $freqs $gain]
        puts $table "$range $code [lindex $cutoffs end]"
    }
    set steps [gazalf::steps_pct $cutoffs]
    gazalf::figure fc_code0_model_r${range}_hz [lindex $cutoffs 0]
    gazalf::figure fc_code8_model_r${range}_hz [lindex $cutoffs 8]
    gazalf::figure fc_code15_model_r${range}_hz [lindex $cutoffs 15]
    gazalf::figure step_min_model_r${range}_pct [lindex [gazalf::worst $steps min] 0]
    gazalf::figure step_max_model_r${range}_pct [lindex [gazalf::worst $steps max] 0]
}
close $table
