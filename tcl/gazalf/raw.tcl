# ngspice raw files, binary and ascii

namespace eval ::gazalf {
    variable raw_header_order {Title Date Plotname Flags {No. Variables} {No. Points} Variables}
    variable raw_header_optional {Command Option Dimensions}
}

proc ::gazalf::raw_read {path} {
    if {![file isfile $path]} {
        error "raw: no such file '$path'"
    }
    if {[catch {open $path rb} channel]} {
        error "raw: cannot open '$path': $channel"
    }
    set bytes [read $channel]
    close $channel

    set plots {}
    set position 0
    set length [string length $bytes]
    while {1} {
        # ascii plots end in blank lines
        while {$position < $length && [string is space [string index $bytes $position]]} {
            incr position
        }
        if {$position >= $length} {
            break
        }
        set plot_number [expr {[llength $plots] + 1}]
        if {$plot_number > 1 && [string range $bytes $position $position+5] ne "Title:"} {
            error "raw: plot [llength $plots] of '$path' is followed by data that start no plot, so its header counts do not match the data"
        }
        set header [RawHeader $bytes position $path $plot_number]
        if {[dict get $header format] eq "binary"} {
            set columns [RawBinary $bytes position $header $path]
        } else {
            set columns [RawAscii $bytes position $header $path]
        }
        lappend plots [RawPlot $header $columns $path]
    }

    if {[llength $plots] == 0} {
        error "raw: '$path' holds no plot"
    }
    return $plots
}

proc ::gazalf::RawLine {bytes position_var path} {
    upvar 1 $position_var position
    set end [string first "\n" $bytes $position]
    if {$end < 0} {
        error "raw: '$path' ends inside a header"
    }
    set line [string range $bytes $position [expr {$end - 1}]]
    set position [expr {$end + 1}]
    return [string trimright [encoding convertfrom utf-8 $line] "\r"]
}

proc ::gazalf::RawHeader {bytes position_var path plot_number} {
    variable raw_header_order
    variable raw_header_optional
    upvar 1 $position_var position

    # fixed lines in their order
    set where "plot $plot_number of '$path'"
    set header [dict create]
    foreach key $raw_header_order {
        while {1} {
            set line [RawLine $bytes position $path]
            set colon [string first : $line]
            if {$colon < 0} {
                set shown [regsub -all {[^[:print:]]} [string range $line 0 39] ?]
                error "raw: header line '$shown' of $where is not 'key: value'"
            }
            set found [string trim [string range $line 0 [expr {$colon - 1}]]]
            set value [string trim [string range $line [expr {$colon + 1}] end]]
            if {$found in $raw_header_optional && [dict exists $header Title]} {
                continue
            }
            if {$found ne $key} {
                if {$found in $raw_header_order || $found in $raw_header_optional} {
                    error "raw: header line '$found' of $where is out of order (expected '$key')"
                }
                error "raw: unknown header line '$line' in $where"
            }
            dict set header $key $value
            break
        }
    }

    # counts and flags
    set variables [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is entier -strict $variables] || $variables < 1} {
        error "raw: bad variable count '$variables' in $where"
    }
    if {![string is entier -strict $points] || $points < 0} {
        error "raw: bad point count '$points' in $where"
    }
    set flags [string tolower [lindex [dict get $header Flags] 0]]
    if {$flags ni {real complex}} {
        error "raw: unknown flags '[dict get $header Flags]' in $where"
    }

    # one line per variable, numbered from 0
    set names {}
    set types {}
    for {set index 0} {$index < $variables} {incr index} {
        set line [RawLine $bytes position $path]
        if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> number name type]} {
            error "raw: bad variable line '$line' in $where"
        }
        if {$number != $index} {
            error "raw: variable line '$line' in $where should be number $index"
        }
        if {[lsearch -exact -nocase $names $name] >= 0} {
            error "raw: vector '$name' appears twice in $where"
        }
        lappend names $name
        lappend types $type
    }

    set marker [string trim [RawLine $bytes position $path]]
    switch -- $marker {
        Binary: {set format binary}
        Values: {set format ascii}
        default {
            error "raw: expected 'Binary:' or 'Values:' after the variables of $where, found '$marker'"
        }
    }

    return [dict create title [dict get $header Title] plotname [dict get $header Plotname] \
        flags $flags names $names types $types npoints $points format $format where $where]
}

proc ::gazalf::RawBinary {bytes position_var header path} {
    upvar 1 $position_var position
    dict with header {}

    set width [expr {$flags eq "complex" ? 16 : 8}]
    set count [expr {$npoints * [llength $names] * $width / 8}]
    set needed [expr {$count * 8}]
    set available [expr {[string length $bytes] - $position}]
    if {$available < $needed} {
        error "raw: binary block of $where is truncated ($available of $needed bytes)"
    }
    binary scan $bytes @${position}q$count flat
    incr position $needed

    set size [llength $names]
    for {set index 0} {$index < $size} {incr index} {
        set column($index) {}
    }
    set index 0
    if {$flags eq "complex"} {
        foreach {re im} $flat {
            lappend column($index) [list $re $im]
            if {[incr index] == $size} {
                set index 0
            }
        }
    } else {
        foreach value $flat {
            lappend column($index) $value
            if {[incr index] == $size} {
                set index 0
            }
        }
    }
    return [lmap index [lsort -integer [array names column]] {set column($index)}]
}

proc ::gazalf::RawAscii {bytes position_var header path} {
    upvar 1 $position_var position
    dict with header {}

    # the block runs up to the next plot or the end of the file
    set end [string first "\nTitle:" $bytes $position]
    if {$end < 0} {
        set end [string length $bytes]
    }
    set tokens [regexp -all -inline {\S+} [string range $bytes $position [expr {$end - 1}]]]
    set position $end

    set size [llength $names]
    set expected [expr {$npoints * ($size + 1)}]
    if {[llength $tokens] != $expected} {
        error "raw: $where has [llength $tokens] ascii fields, but $npoints points of $size vectors need $expected"
    }

    for {set index 0} {$index < $size} {incr index} {
        set column($index) {}
    }
    set point 0
    set index -1
    foreach token $tokens {
        if {$index < 0} {
            if {$token ne $point} {
                error "raw: point number '$token' in $where should be $point"
            }
            incr index
            continue
        }
        if {$flags eq "complex"} {
            set parts [split $token ,]
            if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]]
                    || ![string is double -strict [lindex $parts 1]]} {
                error "raw: non-numeric complex value '$token' at point $point of $where"
            }
            lappend column($index) $parts
        } else {
            if {![string is double -strict $token]} {
                error "raw: non-numeric value '$token' at point $point of $where"
            }
            lappend column($index) $token
        }
        if {[incr index] == $size} {
            set index -1
            incr point
        }
    }
    return [lmap index [lsort -integer [array names column]] {set column($index)}]
}

# Scale vectors of type frequency are written as complex numbers with a zero
# imaginary part. We keep them real so that they can go straight into the
# measurements.
proc ::gazalf::RawPlot {header columns path} {
    set data [dict create]
    foreach name [dict get $header names] type [dict get $header types] column $columns {
        if {[dict get $header flags] eq "complex" && $type eq "frequency"} {
            set column [lmap value $column {
                lassign $value re im
                if {$im != 0} {
                    error "raw: frequency vector '$name' of [dict get $header where] has an imaginary part"
                }
                set re
            }]
        }
        dict set data $name $column
    }
    return [dict create title [dict get $header title] plotname [dict get $header plotname] \
        flags [dict get $header flags] names [dict get $header names] \
        npoints [dict get $header npoints] data $data]
}

# Plot and vector look-up
proc ::gazalf::raw_plots {plots pattern} {
    set matches {}
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            lappend matches $plot
        }
    }
    return $matches
}

proc ::gazalf::raw_plot {plots pattern} {
    set matches [raw_plots $plots $pattern]
    if {[llength $matches] == 0} {
        set have [lmap plot $plots {dict get $plot plotname}]
        error "raw: no plot matches '$pattern' (plots: [join $have {, }])"
    }
    return [lindex $matches end]
}

proc ::gazalf::vec {plot name} {
    foreach found [dict get $plot names] {
        if {[string equal -nocase $found $name]} {
            return [dict get $plot data $found]
        }
    }
    error "raw: no vector '$name' in plot '[dict get $plot plotname]' (vectors: [join [dict get $plot names] {, }])"
}

# Real frequencies and the last AC plot of a raw file
proc ::gazalf::ac_run {path} {
    set plot [raw_plot [raw_read $path] "AC*"]
    list [lmap f [vec $plot frequency] {lindex $f 0}] $plot
}

# Frequencies and differential gain in dB, v(pos) - v(neg), of the last AC plot of a raw file
proc ::gazalf::diff_gain_db {path {pos v(outp)} {neg v(outn)}} {
    lassign [ac_run $path] freqs plot
    set gain [cdb_list [csub_list [vec $plot $pos] [vec $plot $neg]]]
    return [list $freqs $gain]
}
