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
