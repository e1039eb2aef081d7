package provide vco_measure 1.0

namespace eval vco_measure {}

# bands holding 800 and 400 MHz
proc vco_measure::bands_chosen {table first last {upper 800e6} {lower 400e6}} {
    if {$first > $last} {
        error "bands_chosen: band range $first to $last is empty"
    }
    set band800 {}
    set band400 {}
    for {set band $first} {$band <= $last} {incr band} {
        if {![dict exists $table $band]} {
            error "bands_chosen: band $band was not read"
        }
        lassign [dict get $table $band] f_low f_high
        set f_low [measure::number $f_low "bands_chosen: band $band fine 0"]
        set f_high [measure::number $f_high "bands_chosen: band $band fine 255"]
        if {$band800 eq {} && $f_low <= $upper && $f_high >= $upper} {
            set band800 $band
        }
        if {$f_low <= $lower && $f_high >= $lower} {
            set band400 $band
        }
    }
    return [list $band800 $band400]
}

# log-linear band fit
# the extremes are read at opposite fine ends, so a typical fine range is taken off
proc vco_measure::band_fit {f_top f_bottom {fine_range 1.07}} {
    set f_top [measure::number $f_top "band_fit: band 0 fine 255"]
    set f_bottom [measure::number $f_bottom "band_fit: band 63 fine 0"]
    set fine_range [measure::number $fine_range "band_fit: fine range"]
    if {$f_bottom <= 0 || $fine_range < 1 || $f_top <= $f_bottom * $fine_range} {
        error "band_fit: extremes $f_bottom to $f_top with a fine range of $fine_range leave no band step"
    }
    return [list $f_bottom [expr {(log($f_top / $f_bottom) - log($fine_range)) / 63.0}]]
}

# fitted fine-0 frequency
proc vco_measure::fit_frequency {fit band} {
    lassign $fit f_bottom slope
    return [expr {$f_bottom * exp($slope * (63 - $band))}]
}

# fractional band of a frequency
proc vco_measure::fit_band {fit frequency} {
    lassign $fit f_bottom slope
    set frequency [measure::number $frequency "fit_band: frequency"]
    if {$frequency <= 0} {
        error "fit_band: frequency $frequency is not positive"
    }
    return [expr {63 - log($frequency / $f_bottom) / $slope}]
}

# wait before a fine code
# a one-code rise inside a group switches binary lines only and lags alike at every code,
# so it takes the short wait
proc vco_measure::fine_settle {previous code short long} {
    foreach value [list $previous $code] {
        if {![string is integer -strict $value] || $value < 0 || $value > 255} {
            error "fine_settle: code \"$value\" is not an integer from 0 to 255"
        }
    }
    if {$code == $previous + 1 && $code % 16 != 0} {
        return $short
    }
    return $long
}

# largest step and monotonicity
proc vco_measure::fine_steps {sweeps} {
    set step_max 0.0
    set monotonic 1
    set count 0
    dict for {band points} $sweeps {
        set previous {}
        foreach point $points {
            if {[llength $point] != 2} {
                error "fine_steps: band $band point \"$point\" is not {code frequency}"
            }
            lassign $point code frequency
            set frequency [measure::number $frequency "fine_steps: band $band code $code"]
            if {$previous ne {}} {
                lassign $previous code_a f_a
                if {$code <= $code_a} {
                    error "fine_steps: band $band codes out of order ($code_a then $code)"
                }
                if {$code == $code_a + 1} {
                    set step [expr {$frequency - $f_a}]
                    if {$step <= 0} {
                        set monotonic 0
                    }
                    set step_max [expr {max($step_max, abs($step))}]
                    incr count
                }
            }
            set previous [list $code $frequency]
        }
    }
    if {!$count} {
        error "fine_steps: no pair of consecutive codes"
    }
    return [list $step_max $monotonic]
}

# fine ends and lsb of a band
proc vco_measure::band_ends {table band caller} {
    if {![dict exists $table $band]} {
        error "$caller: band $band was not read"
    }
    lassign [dict get $table $band] f_low f_high
    set f_low [measure::number $f_low "$caller: band $band fine 0"]
    set f_high [measure::number $f_high "$caller: band $band fine 255"]
    if {$f_high <= $f_low} {
        error "$caller: band $band fine code runs the wrong way ($f_low to $f_high)"
    }
    return [list $f_low $f_high [expr {($f_high - $f_low) / 255.0}]]
}

# band steps in fine codes
# each adjacent pair at both fine ends, in the lsb of either band
proc vco_measure::band_steps {table first last} {
    if {$first >= $last} {
        error "band_steps: bands $first to $last hold no pair"
    }
    set least Inf
    set greatest -Inf
    for {set band $first} {$band < $last} {incr band} {
        set fast [band_ends $table $band band_steps]
        set slow [band_ends $table [expr {$band + 1}] band_steps]
        foreach end {0 1} {
            set step [expr {[lindex $fast $end] - [lindex $slow $end]}]
            foreach lsb [list [lindex $fast 2] [lindex $slow 2]] {
                set codes [expr {$step / $lsb}]
                if {$codes < $least} {
                    set least $codes
                    set least_band $band
                }
                if {$codes > $greatest} {
                    set greatest $codes
                    set greatest_band $band
                }
            }
        }
    }
    return [list $least $least_band $greatest $greatest_band]
}

# hop codes from band to band + 1
# the two codes match in frequency on the straight line through each band's fine ends
# and sit either side of the middle code
proc vco_measure::hop_codes {table band} {
    lassign [band_ends $table $band hop_codes] f_fast - lsb_fast
    lassign [band_ends $table [expr {$band + 1}] hop_codes] f_slow - lsb_slow
    set offset [expr {($f_fast - $f_slow) / $lsb_slow}]
    set ratio [expr {$lsb_fast / $lsb_slow}]
    set from [expr {(255.0 - $offset) / (1.0 + $ratio)}]
    set to [expr {$offset + $ratio * $from}]
    set clamp {value {expr {min(255, max(0, round($value)))}}}
    return [list [apply $clamp $from] [apply $clamp $to]]
}

# summed time error of a hop
# edges up to window after the hop against the mean period of whole pairs of periods
# in the reference span that follows, positive when the ring lags
proc vco_measure::hop_error {edges hop window reference} {
    set first {}
    set last {}
    set settled {}
    set previous -Inf
    set index 0
    foreach edge $edges {
        set edge [measure::number $edge "hop_error: edge"]
        if {$edge <= $previous} {
            error "hop_error: edges out of order at $edge"
        }
        set previous $edge
        if {$edge <= $hop} {
            set first [list $index $edge]
        }
        if {$edge <= $hop + $window} {
            set last [list $index $edge]
        } elseif {$edge <= $hop + $window + $reference} {
            lappend settled $edge
        }
        incr index
    }
    if {$first eq {} || [lindex $last 0] <= [lindex $first 0]} {
        error "hop_error: no edge before the hop at $hop or none after it"
    }
    if {[llength $settled] % 2 == 0} {
        set settled [lrange $settled 1 end]
    }
    if {[llength $settled] < 3} {
        error "hop_error: [llength $settled] edges in the reference span after [expr {$hop + $window}], need at least 3"
    }
    set period [expr {([lindex $settled end] - [lindex $settled 0]) / ([llength $settled] - 1)}]
    set count [expr {[lindex $last 0] - [lindex $first 0]}]
    return [expr {[lindex $last 1] - [lindex $first 1] - $count * $period}]
}

# least and greatest sample in a window
proc vco_measure::extremes {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "extremes: [llength $times] times against [llength $values] values"
    }
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set value [measure::number $value "extremes: value at $time"]
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == Inf} {
        error "extremes: no sample in \[$from, $to\]"
    }
    return [list $low $high]
}

# mean delay from each later edge back to the last earlier edge before it
proc vco_measure::edge_delay {causes effects from to} {
    set total 0.0
    set count 0
    foreach effect $effects {
        set effect [measure::number $effect "edge_delay: edge"]
        if {$effect < $from || $effect > $to} {
            continue
        }
        set cause {}
        foreach edge $causes {
            if {$edge < $effect} {
                set cause $edge
            }
        }
        if {$cause eq {}} {
            error "edge_delay: no cause before the edge at $effect"
        }
        set total [expr {$total + $effect - $cause}]
        incr count
    }
    if {!$count} {
        error "edge_delay: no edge in \[$from, $to\]"
    }
    return [expr {$total / $count}]
}

# largest single period against the period before a hop
# the periods ending after the hop up to window later, against the mean of whole pairs of
# periods ending at or before the hop in the span before it, so that the ring's
# period-to-period alternation cancels, positive for a long period
proc vco_measure::period_step {edges hop before window} {
    set settled {}
    set after {}
    set previous -Inf
    foreach edge $edges {
        set edge [measure::number $edge "period_step: edge"]
        if {$edge <= $previous} {
            error "period_step: edges out of order at $edge"
        }
        if {$edge >= $hop - $before && $edge <= $hop} {
            lappend settled $edge
        } elseif {$edge > $hop && $edge <= $hop + $window && $previous > -Inf} {
            lappend after [expr {$edge - $previous}]
        }
        set previous $edge
    }
    if {[llength $settled] % 2 == 0} {
        set settled [lrange $settled 1 end]
    }
    if {[llength $settled] < 3} {
        error "period_step: [llength $settled] edges in the span before the hop at $hop, need at least 3"
    }
    if {![llength $after]} {
        error "period_step: no period ends in the window after the hop at $hop"
    }
    set period [expr {([lindex $settled end] - [lindex $settled 0]) / ([llength $settled] - 1)}]
    set worst 0.0
    foreach length $after {
        if {abs($length - $period) > abs($worst)} {
            set worst [expr {$length - $period}]
        }
    }
    return $worst
}

# time mean of a sampled signal in a window
proc vco_measure::window_mean {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "window_mean: [llength $times] times against [llength $values] values"
    }
    if {$from >= $to} {
        error "window_mean: window \[$from, $to\] is empty"
    }
    set area 0.0
    set previous {}
    foreach time $times value $values {
        set time [measure::number $time "window_mean: time"]
        set value [measure::number $value "window_mean: value at $time"]
        if {$previous ne {}} {
            lassign $previous time_a value_a
            set low [expr {max($time_a, $from)}]
            set high [expr {min($time, $to)}]
            if {$high > $low} {
                set slope [expr {($value - $value_a) / ($time - $time_a)}]
                set area [expr {$area + ($high - $low)
                    * ($value_a + $slope * (($low + $high) / 2 - $time_a))}]
            }
        }
        set previous [list $time $value]
    }
    # a window may end a rounding past the last sample, where the simulator stopped
    set slack [expr {1e-6 * ($to - $from)}]
    if {[llength $times] < 2 || [lindex $times 0] > $from + $slack || [lindex $times end] < $to - $slack} {
        error "window_mean: samples do not cover \[$from, $to\]"
    }
    return [expr {$area / (min($to, [lindex $times end]) - max($from, [lindex $times 0]))}]
}

# pushing through vk
# readings of {frequency vk} at rest, with the ring's supply stepped up, and with vk alone
# moved from outside give df/dvk, dvk/dvdda, df/dvdda, the part of df/dvdda through vk,
# and that part in percent
proc vco_measure::vk_pushing {nominal supply moved step least} {
    foreach name {nominal supply moved} {
        set reading [set $name]
        if {[llength $reading] != 2} {
            error "vk_pushing: $name reading \"$reading\" is not {frequency vk}"
        }
        lassign $reading frequency vk
        set ${name}_f [measure::number $frequency "vk_pushing: $name frequency"]
        set ${name}_vk [measure::number $vk "vk_pushing: $name vk"]
    }
    set step [measure::number $step "vk_pushing: supply step"]
    if {$step <= 0} {
        error "vk_pushing: supply step $step is not positive"
    }
    set move [expr {$moved_vk - $nominal_vk}]
    if {abs($move) < $least} {
        error "vk_pushing: vk moved [format %.3g [expr {$move * 1e3}]] mV, less than [format %.3g [expr {$least * 1e3}]] mV to read a slope from"
    }
    set vk_slope [expr {($moved_f - $nominal_f) / $move}]
    set ratio [expr {($supply_vk - $nominal_vk) / $step}]
    set total [expr {($supply_f - $nominal_f) / $step}]
    if {$total == 0} {
        error "vk_pushing: the supply step left the frequency unchanged"
    }
    set through [expr {$vk_slope * $ratio}]
    return [list $vk_slope $ratio $total $through [expr {100.0 * $through / $total}]]
}
