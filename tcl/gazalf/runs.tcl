# Time taken by the runs that signoff leaves under spec/BENCH/CASE

# Seconds from the first file written in a run's folder to the last. signoff
# writes the folder's netlist before it starts the run and the log of its
# last tool when that ends.
proc ::gazalf::run_seconds {folder} {
    if {![file isdirectory $folder]} {
        error "run_seconds: no folder '$folder'"
    }
    set times {}
    foreach path [glob -nocomplain -directory $folder -types f *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] < 2} {
        error "run_seconds: '$folder' holds [llength $times] files, too few for a run"
    }
    expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}
}

# Runs and seconds of every bench, as a dict of bench name to {runs seconds}
proc ::gazalf::bench_seconds {spec} {
    if {![file isdirectory $spec]} {
        error "bench_seconds: no folder '$spec'"
    }
    set benches [lsort [glob -nocomplain -directory $spec -types d *]]
    if {[llength $benches] == 0} {
        error "bench_seconds: '$spec' holds no bench folder"
    }
    set result [dict create]
    foreach bench $benches {
        set cases [glob -nocomplain -directory $bench -types d *]
        if {[llength $cases] == 0} {
            error "bench_seconds: '$bench' holds no run folder"
        }
        set seconds 0
        foreach case $cases {
            incr seconds [run_seconds $case]
        }
        dict set result [file tail $bench] [list [llength $cases] $seconds]
    }
    return $result
}

# Figures that a run printed as "name = number", as a dict of name to value.
# Every name asked for must be there once, as a finite number.
proc ::gazalf::log_figures {path names} {
    if {![file isfile $path]} {
        error "log_figures: no log '$path'"
    }
    set channel [open $path]
    set log [read $channel]
    close $channel
    if {[catch {printed_figures $log $names} figures]} {
        error "log_figures: $path: $figures"
    }
    return $figures
}
