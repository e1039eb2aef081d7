package provide tdc_measure 1.0

namespace eval tdc_measure {}

# list of numbers
proc tdc_measure::numbers {where list} {
    foreach value $list {
        measure::number $value $where
    }
    return [llength $list]
}

# times in rising order
proc tdc_measure::rising {where list} {
    numbers $where $list
    set previous {}
    foreach value $list {
        if {$previous ne {} && $value < $previous} {
            error "$where: times out of order ($previous then $value)"
        }
        set previous $value
    }
    return [llength $list]
}

# first time in (after, before)
proc tdc_measure::first_after {times after {before {}}} {
    foreach time $times {
        if {$time > $after && ($before eq {} || $time < $before)} {
            return $time
        }
        if {$before ne {} && $time >= $before} {
            break
        }
    }
    return {}
}

# last time in (after, before)
proc tdc_measure::last_before {times before {after {}}} {
    set found {}
    foreach time $times {
        if {$time >= $before} {
            break
        }
        if {$after eq {} || $time > $after} {
            set found $time
        }
    }
    return $found
}

# absorbed input edges
proc tdc_measure::absorbed {inputs responses} {
    rising "absorbed: inputs" $inputs
    rising "absorbed: responses" $responses
    if {[llength $inputs] == 0} {
        error "absorbed: no input edges"
    }
    set flags {}
    set index 0
    foreach time $inputs {
        incr index
        lappend flags [expr {[first_after $responses $time [lindex $inputs $index]] eq {}}]
    }
    return $flags
}

# stale words
# a word is stale when its stop edge is missing or follows the capture, or when an output
# still moves between the capture and the next stop edge
proc tdc_measure::stale {stops captures transitions} {
    if {[llength $stops] == 0 || [llength $stops] != [llength $captures]} {
        error "stale: [llength $stops] stop edges against [llength $captures] captures"
    }
    rising "stale: captures" $captures
    rising "stale: transitions" $transitions
    set present [lsearch -all -inline -not -exact $stops {}]
    rising "stale: stops" $present
    set flags {}
    foreach stop $stops capture $captures {
        if {$stop eq {} || $stop >= $capture} {
            lappend flags 1
            continue
        }
        set next [first_after $present $stop]
        lappend flags [expr {[first_after $transitions $capture $next] ne {}}]
    }
    return $flags
}

# sum of counts at errors below a bound
proc tdc_measure::count_below {errors counts bound} {
    if {[llength $errors] == 0 || [llength $errors] != [llength $counts]} {
        error "count_below: [llength $errors] errors against [llength $counts] counts"
    }
    numbers "count_below: errors" $errors
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "count_below: count \"$count\" is not a whole number"
        }
    }
    set bound [measure::number $bound "count_below: bound"]
    set total 0
    foreach error $errors count $counts {
        if {$error < $bound} {
            incr total $count
        }
    }
    return $total
}

# step and offset from intervals
# the wide first code is left out, because the sampling skew sets it
proc tdc_measure::fit_step {intervals codes saturation} {
    if {[llength $intervals] == 0 || [llength $intervals] != [llength $codes]} {
        error "fit_step: [llength $intervals] intervals against [llength $codes] codes"
    }
    numbers "fit_step: intervals" $intervals
    numbers "fit_step: codes" $codes
    set xs {}
    set ys {}
    foreach x $intervals code $codes {
        if {$code >= 2 && $code < $saturation} {
            lappend xs $x
            lappend ys $code
        }
    }
    lassign [tdc_decode::line_fit fit_step $xs $ys] slope offset
    return [list [expr {1.0 / $slope}] $offset]
}

# range on one side
# a stale word ends the range, and a zero error counts on both sides
proc tdc_measure::side_range {errors decoded step side} {
    if {[llength $errors] == 0 || [llength $errors] != [llength $decoded]} {
        error "side_range: [llength $errors] errors against [llength $decoded] decoded"
    }
    numbers "side_range: errors" $errors
    numbers "side_range: decoded" [lsearch -all -inline -not -exact $decoded stale]
    if {![string is double -strict $step] || $step <= 0} {
        error "side_range: step \"$step\" is not positive"
    }
    if {$side ni {1 -1}} {
        error "side_range: side \"$side\" is not 1 or -1"
    }
    set samples {}
    foreach error $errors value $decoded {
        if {$side * $error >= 0} {
            lappend samples [list [expr {abs(double($error))}] $error $value]
        }
    }
    if {[llength $samples] == 0} {
        error "side_range: no samples on side $side"
    }
    set range 0.0
    foreach sample [lsort -real -index 0 $samples] {
        lassign $sample magnitude error value
        if {$value eq "stale" || abs($value - $error) > $step} {
            break
        }
        set range $magnitude
    }
    return $range
}

# range of both sides
proc tdc_measure::range {errors decoded step} {
    return [expr {min([side_range $errors $decoded $step 1], [side_range $errors $decoded $step -1])}]
}

# sign flop reset margin
proc tdc_measure::sign_margin {stops clocks resets changes inputs} {
    foreach name {stops clocks resets changes inputs} {
        rising "sign_margin: $name" [set $name]
    }
    if {[llength $stops] == 0} {
        error "sign_margin: no stop edges"
    }
    set worst {}
    set index 0
    foreach stop $stops {
        incr index
        set next [lindex $stops $index]
        set clock [first_after $clocks $stop $next]
        set reset [first_after $resets $stop $next]
        if {$clock eq {} || $reset eq {}} {
            error "sign_margin: no sign clock or no reset after the stop edge at $stop"
        }
        set change [first_after $changes $reset [first_after $inputs $reset]]
        if {$change eq {}} {
            continue
        }
        set margin [expr {$change - $clock}]
        if {$worst eq {} || $margin < $worst} {
            set worst $margin
        }
    }
    if {$worst eq {}} {
        error "sign_margin: the reset never changed the sign flop's input"
    }
    return $worst
}

# sign flop setup
proc tdc_measure::sign_setup {stops clocks changes inputs} {
    foreach name {stops clocks changes inputs} {
        rising "sign_setup: $name" [set $name]
    }
    set worst {}
    set index 0
    foreach stop $stops {
        incr index
        set clock [first_after $clocks $stop [lindex $stops $index]]
        if {$clock eq {}} {
            error "sign_setup: no sign clock after the stop edge at $stop"
        }
        set first [last_before $inputs $stop]
        set pair [last_before $inputs $first]
        if {$pair ne {}} {
            set first $pair
        }
        set change [last_before $changes $clock $first]
        if {$change eq {}} {
            continue
        }
        set setup [expr {$clock - $change}]
        if {$worst eq {} || $setup < $worst} {
            set worst $setup
        }
    }
    if {$worst eq {}} {
        error "sign_setup: the sign flop's input never changed ahead of a clock edge"
    }
    return $worst
}
