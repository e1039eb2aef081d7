package provide div_measure 1.0

namespace eval div_measure {}

# edge times in rising order
proc div_measure::edge_list {edges where} {
    set result {}
    set previous {}
    foreach edge $edges {
        set value [measure::number $edge $where]
        if {$previous ne {} && $value <= $previous} {
            error "$where: times out of order ($previous then $value)"
        }
        lappend result $value
        set previous $value
    }
    return $result
}

# edges in (from, to]
proc div_measure::inside {edges from to} {
    set result {}
    foreach edge $edges {
        if {$edge > $from && $edge <= $to} {
            lappend result $edge
        }
    }
    return $result
}

# clk edges per divided period
proc div_measure::period_counts {clock_edges divided_edges} {
    set counts {}
    foreach earlier [lrange $divided_edges 0 end-1] later [lrange $divided_edges 1 end] {
        lappend counts [llength [inside $clock_edges $earlier $later]]
    }
    return $counts
}

# one restart's latency and periods
# ratio + 1 is accepted only when start falls within window of a clk edge, which the
# synchroniser can then miss
proc div_measure::restart {clock_edges divided_edges ratio fall until periods window} {
    set clock_edges [edge_list $clock_edges "restart: clk edge"]
    set divided_edges [edge_list $divided_edges "restart: divided edge"]
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "restart: ratio \"$ratio\" is not a positive integer"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "restart: period count \"$periods\" is not a positive integer"
    }
    set fall [measure::number $fall "restart: start fall"]
    set until [measure::number $until "restart: window end"]
    set window [measure::number $window "restart: aperture"]
    if {$until <= $fall} {
        error "restart: window \[$fall, $until\] is empty"
    }
    if {$window < 0} {
        error "restart: aperture $window is negative"
    }
    set after [inside $clock_edges $fall $until]
    if {![llength $after]} {
        error "restart: no clk edge after start fell at $fall"
    }

    set margin [expr {[lindex $after 0] - $fall}]
    set aperture [expr {$margin < $window}]
    set divided [inside $divided_edges $fall $until]
    set counts [period_counts $clock_edges $divided]
    set wrong 0
    if {[llength $divided]} {
        set latency [llength [inside $clock_edges $fall [lindex $divided 0]]]
        set offset [expr {$latency - $ratio}]
        if {$offset != 0 && !($offset == 1 && $aperture)} {
            incr wrong
        }
    } else {
        set latency {}
        set offset {}
        incr wrong
    }
    foreach count $counts {
        if {$count != $ratio} {
            incr wrong
        }
    }
    incr wrong [expr {max(0, $periods - [llength $counts])}]
    return [dict create latency $latency offset $offset counts $counts wrong $wrong \
        margin $margin aperture $aperture]
}

# farthest offset from zero
proc div_measure::worst_offset {offsets} {
    if {![llength $offsets]} {
        error "worst_offset: no latency offsets"
    }
    set worst {}
    foreach offset $offsets {
        if {![string is integer -strict $offset]} {
            error "worst_offset: \"$offset\" is not an integer"
        }
        if {$worst eq {} || abs($offset) > abs($worst)} {
            set worst $offset
        }
    }
    return $worst
}

# worst control bit skew
proc div_measure::control_skew {start_rises bit_edges} {
    set start_rises [edge_list $start_rises "control_skew: start rise"]
    if {![llength $start_rises]} {
        error "control_skew: start never rises"
    }
    set skew 0.0
    foreach edge $bit_edges {
        set edge [measure::number $edge "control_skew: bit edge"]
        set nearest {}
        foreach rise $start_rises {
            set distance [expr {abs($edge - $rise)}]
            if {$nearest eq {} || $distance < $nearest} {
                set nearest $distance
            }
        }
        set skew [expr {max($skew, $nearest)}]
    }
    return $skew
}
