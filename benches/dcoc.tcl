# dcoc: one offset calibration of the whole filter with the logic's RTL running
# through d_cosim, then the residual output offset, and the code held in the
# other range and at -40 and 85 C
source [file join [file dirname [info script]] lib bench.tcl]

set gain $env(SIGNOFF_GAIN)
set offset $env(SIGNOFF_OFFSET)
set vddd $env(SIGNOFF_VDDD)

# the fixture releases reset at 2 us and raises cal at 6 us; the logic takes
# 102 clocks of 1 us
set cal_rise 6e-6
set tstop 120e-6

# the input offset in series with the sources, ahead of the source resistors
set signal [bench::signal_lines]
set body [string map [list {Vsp sp 0 DC 1.65} "Vsp sp 0 DC \{1.65 + $offset / 2\}" \
    {Vsn sn 0 DC 1.65} "Vsn sn 0 DC \{1.65 - $offset / 2\}"] $signal]
if {$body eq $signal} {
    error "dcoc: the signal lines hold no input sources to offset"
}
set case [dict create range 1 code 8 gain $gain]
bench::start_point $bench::temp $case

# calibration in the 500 kHz range, mid code
set bench::logic cosim
set saves {outp outn done xdut.dac8 xdut.dac7 xdut.dac6 xdut.dac5 xdut.dac4 xdut.dac3 xdut.dac2 xdut.dac1 xdut.dac0}
set control ".control\nsave $saves\ntran 50n $tstop 0 250n\n"
append control "write [file join $bench::dir cal.raw] [join [lmap node $saves {string cat v($node)}]]\necho bench_done\n.endc"
bench::deck cal $bench::temp [dict merge $case {calibrate 1}] "$body\n$control"
bench::run cal
set bench::logic held

set plot [gazalf::raw_plot [gazalf::raw_read [file join $bench::dir cal.raw]] Transient*]
set time [gazalf::vec $plot time]
set done [gazalf::vec $plot v(done)]
set finished {}
foreach t $time level $done {
    if {$level > $vddd / 2} {
        set finished $t
        break
    }
}
if {$finished eq {}} {
    error "dcoc: done never rose in [expr {$tstop * 1e6}] us"
}
if {$tstop - $finished < 5e-6} {
    error "dcoc: done rose [expr {($tstop - $finished) * 1e6}] us before the end, too late to read the residual"
}

# code on the logic's pins at the end, two's complement
set word 0
foreach bit {8 7 6 5 4 3 2 1 0} {
    set word [expr {2 * $word + ([lindex [gazalf::vec $plot v(xdut.dac$bit)] end] > $vddd / 2)}]
}
set code [expr {$word > 255 ? $word - 512 : $word}]

# residual: the differential output averaged over its last 4 us
set sum 0.0
set count 0
foreach t $time p [gazalf::vec $plot v(outp)] n [gazalf::vec $plot v(outn)] {
    if {$t >= $tstop - 4e-6} {
        set sum [expr {$sum + $p - $n}]
        incr count
    }
}
if {$count < 5} {
    error "dcoc: only $count points in the last 4 us"
}
set residual [expr {1000.0 * $sum / $count}]

# The code held, the analog alone: at the corner, in the 100 kHz range, and in
# the 500 kHz range at -40 and 85 C
bench::deck held $bench::temp [dict merge $case [list held_code $code]] \
    "$body\n.control\nsave outp outn\n.endc"
bench::session_open held
set held {}
foreach {label temp range} [list corner $bench::temp 1 low_range $bench::temp 0 cold -40 1 hot 85 1] {
    set text [bench::session_do held "[bench::case_lines $temp $range 8]op\nprint v(outp)-v(outn)"]
    if {![regexp -line {^v\(outp\)-v\(outn\) = (\S+)$} $text -> value]} {
        error "dcoc: no output offset read at $label"
    }
    dict set held $label [expr {1000.0 * $value}]
}
bench::session_close held

gazalf::figure code $code
gazalf::figure cal_time_us [expr {($finished - $cal_rise) * 1e6}]
gazalf::figure residual_signed_mv $residual
gazalf::figure residual_mv [expr {abs($residual)}]
gazalf::figure residual_held_mv [expr {abs([dict get $held corner])}]
gazalf::figure residual_100k_mv [expr {abs([dict get $held low_range])}]
gazalf::figure residual_m40c_mv [expr {abs([dict get $held cold])}]
gazalf::figure residual_85c_mv [expr {abs([dict get $held hot])}]
