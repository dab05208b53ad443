# Comparator threshold search, sample statistics and printed figures

# The input at which a decision turns from 0 to 1, by bisection between low
# and high over a fixed number of steps. decide is a command prefix that
# returns 0 or 1 for the input appended to it. Both ends are asked first and
# must decide 0 and 1, so a threshold outside the bracket or a swapped sign
# fails. Returns the middle of the last bracket and the number of decisions
# asked for.
proc ::gazalf::threshold_bisect {decide low high steps} {
    check_numbers threshold_bisect "bracket" [list $low $high]
    if {![string is integer -strict $steps] || $steps < 1} {
        error "threshold_bisect: steps must be a positive integer, got '$steps'"
    }
    if {$low >= $high} {
        error "threshold_bisect: low end $low is not below high end $high"
    }
    if {[Decision $decide $low] != 0} {
        error "threshold_bisect: decides 1 at the low end $low"
    }
    if {[Decision $decide $high] != 1} {
        error "threshold_bisect: decides 0 at the high end $high"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Decision $decide $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list [expr {($low + $high) / 2.0}] [expr {$steps + 2}]
}

proc ::gazalf::Decision {decide input} {
    set answer [{*}$decide $input]
    if {$answer ni {0 1}} {
        error "threshold_bisect: decision at $input is '$answer', not 0 or 1"
    }
    return $answer
}

# Mean and sample standard deviation (n - 1)
proc ::gazalf::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mean_sigma: need at least 2 values, got $count"
    }
    check_numbers mean_sigma "values" $values
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}
