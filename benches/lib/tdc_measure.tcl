package provide tdc_measure 1.0

namespace eval tdc_measure {}

proc tdc_measure::numbers {where list} {
    foreach value $list {
        measure::number $value $where
    }
    return [llength $list]
}

# times must rise, or a pairing below would take the wrong edge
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

# first time inside (after, before), or empty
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

# an input edge is absorbed when its detector flop does not rise before the next input
# edge; one flag for each input edge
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

# a word is stale when the capture comes before its stop edge (an empty stop is a cycle
# that had none), or when an output still moves between the capture and the next stop edge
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

# least-squares line of code against the start-to-stop interval, over codes 2 up to one
# short of saturation; the wide first code is left out because the sampling skew sets it.
# returns {step offset}, offset in codes at zero interval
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

# per side, the largest |error| up to which every decoded error lies within one step of the
# true one; a stale word fails there, and a zero error counts on both sides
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

proc tdc_measure::range {errors decoded step} {
    return [expr {min([side_range $errors $decoded $step 1], [side_range $errors $decoded $step -1])}]
}

# worst time from the sign flop's clock edge to the first change of its data input after
# the detector's reset is asserted, over stop edges whose reset changes the input before
# the next input edge; a change ahead of the clock gives a negative margin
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

# worst time from the last change of the sign flop's data input to its clock edge, counted
# from the first input edge of each cycle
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
