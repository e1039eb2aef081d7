package provide vco_measure 1.0

namespace eval vco_measure {}

# the fastest band that holds 800 MHz and the slowest that holds 400 MHz, among first to last;
# table maps a band to {f_low f_high ...}, and an empty result means no band holds it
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

# largest step and monotonicity over the consecutive codes of each sweep;
# sweeps maps a band to {{code frequency} ...} in code order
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
