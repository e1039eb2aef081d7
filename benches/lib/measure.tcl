package provide measure 1.0

namespace eval measure {}

# finite number or error
proc measure::number {text where} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || !($value < Inf && $value > -Inf)} {
        error "$where: \"$text\" is not a finite number"
    }
    return $value
}

# columns of a wrdata file
proc measure::read_columns {path ncols} {
    if {![string is integer -strict $ncols] || $ncols < 1} {
        error "read_columns: column count \"$ncols\" is not a positive integer"
    }
    if {![file isfile $path]} {
        error "read_columns: no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "read_columns: $path has no data rows"
    }

    set names [lindex $lines 0]
    if {[llength $names] != $ncols} {
        error "read_columns: $path header has [llength $names] names, expected $ncols"
    }

    set columns [lrepeat $ncols {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            error "read_columns: $path line $row has [llength $fields] fields, expected $ncols"
        }
        for {set i 0} {$i < $ncols} {incr i} {
            lset columns $i end+1 [number [lindex $fields $i] "read_columns: $path line $row"]
        }
    }
    return $columns
}

# interpolated level crossings
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "crossings: edge \"$edge\" is not rise or fall"
    }
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    set level [number $level "crossings: level"]

    set result {}
    set previous_time {}
    foreach time $times value $values {
        number $time "crossings: time"
        number $value "crossings: value at $time"
        set above [expr {$value >= $level}]
        if {$previous_time ne {} && $above != $previous_above
                && ($edge eq "rise") == $above} {
            lappend result [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
        set previous_above $above
    }
    return $result
}

proc measure::periods {edges} {
    if {[llength $edges] < 2} {
        error "periods: [llength $edges] edges, need at least 2"
    }
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# rising crossings in a window
proc measure::rising_inside {caller times values level from to} {
    if {$from >= $to} {
        error "$caller: window \[$from, $to\] is empty"
    }
    set inside {}
    foreach edge [crossings $times $values $level rise] {
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        error "$caller: [llength $inside] rising crossings of $level in \[$from, $to\], need at least 3"
    }
    return $inside
}

proc measure::frequency {times values level from to} {
    set inside [rising_inside frequency $times $values $level $from $to]
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# whole pairs of periods up to the last crossing, so that the ring's period-to-period
# alternation cancels and the least settled period is left out
proc measure::frequency_even {times values level from to} {
    set inside [rising_inside frequency_even $times $values $level $from $to]
    if {[llength $inside] % 2 == 0} {
        set inside [lrange $inside 1 end]
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# peak-to-peak period in a window
proc measure::period_pp {edges from to} {
    set inside {}
    foreach edge $edges {
        number $edge "period_pp: edge"
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        error "period_pp: [expr {max([llength $inside] - 1, 0)}] periods in \[$from, $to\], need at least 2"
    }
    set sorted [lsort -real [periods $inside]]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# phase error per reference edge
proc measure::phase_errors {ref_edges div_edges} {
    if {[llength $ref_edges] < 2} {
        error "phase_errors: [llength $ref_edges] reference edges, need at least 2"
    }
    if {[llength $div_edges] < 1} {
        error "phase_errors: no divided edges"
    }
    set reference_periods [periods $ref_edges]
    set window [expr {[tcl::mathop::+ {*}$reference_periods] / [llength $reference_periods] / 2.0}]

    set result {}
    foreach reference $ref_edges {
        set nearest {}
        foreach divided $div_edges {
            set difference [expr {$divided - $reference}]
            if {$nearest eq {} || abs($difference) < abs($nearest)} {
                set nearest $difference
            }
        }
        if {abs($nearest) > $window} {
            error "phase_errors: no divided edge within $window of reference edge $reference"
        }
        lappend result $nearest
    }
    return $result
}

# least overlap of adjacent bands
proc measure::overlap_worst {bands} {
    if {[llength $bands] < 2} {
        error "overlap: [llength $bands] bands, need at least 2"
    }
    set checked {}
    set index 0
    foreach band $bands {
        if {[llength $band] != 2} {
            error "overlap: band $index \"$band\" is not a pair {fmin fmax}"
        }
        lassign $band low high
        set low [number $low "overlap: band $index fmin"]
        set high [number $high "overlap: band $index fmax"]
        if {$low > $high} {
            error "overlap: band $index has fmin $low above fmax $high"
        }
        lappend checked [list $low $high]
        incr index
    }

    set worst {}
    for {set i 0} {$i < [llength $checked] - 1} {incr i} {
        lassign [lindex $checked $i] low_a high_a
        lassign [lindex $checked $i+1] low_b high_b
        set width [expr {max($high_a - $low_a, $high_b - $low_b)}]
        if {$width <= 0} {
            error "overlap: bands $i and [expr {$i + 1}] both have zero width"
        }
        set percent [expr {100.0 * (min($high_a, $high_b) - max($low_a, $low_b)) / $width}]
        if {$worst eq {} || $percent < [lindex $worst 0]} {
            set worst [list $percent $i]
        }
    }
    return $worst
}

proc measure::overlap_min {bands} {
    return [lindex [overlap_worst $bands] 0]
}

# interpolated sample by bisection
proc measure::sample_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$high < 1 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "sample_at: time $time is outside the data"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 <= $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# average supply power
proc measure::average_power {times currents volts from to} {
    if {[llength $times] != [llength $currents]} {
        error "average_power: [llength $times] times against [llength $currents] currents"
    }
    if {$from >= $to} {
        error "average_power: window \[$from, $to\] is empty"
    }
    set volts [number $volts "average_power: volts"]
    foreach time $times current $currents {
        number $time "average_power: time"
        number $current "average_power: current at $time"
    }

    set previous_time $from
    set previous_current [sample_at $times $currents $from]
    set area 0.0
    foreach time [concat $times [list $to]] current [concat $currents [list [sample_at $times $currents $to]]] {
        if {$time <= $from || $time > $to} {
            continue
        }
        set area [expr {$area + 0.5 * ($current + $previous_current) * ($time - $previous_time)}]
        set previous_time $time
        set previous_current $current
    }
    return [expr {-$volts * $area / ($to - $from)}]
}
