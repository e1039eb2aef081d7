package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib tdc_decode.tcl]
source [file join $here .. benches lib tdc_measure.tcl]

proc sweep {} {
    set errors {}
    for {set e -1000} {$e <= 1000} {incr e 10} {
        lappend errors $e
    }
    return $errors
}

# numbers equal to 1e-9, element by element
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch near near

# mid-rise line: code n over [(n - 1) step, n step), saturating at 24
proc ideal_code {magnitude step} {
    expr {min(24, int(floor(abs($magnitude) / double($step))) + 1)}
}

proc ideal_decoded {errors step {decode_step {}}} {
    if {$decode_step eq {}} {
        set decode_step $step
    }
    lmap e $errors {tdc_decode::decode [ideal_code $e $step] [expr {$e > 0}] $decode_step}
}

# absorbed edges

test absorbed-none {every edge answered} -body {
    tdc_measure::absorbed {1 21 41} {1.3 21.3 41.3}
} -match near -result {0 0 0}

test absorbed-middle {an edge with no answer before the next edge} -body {
    tdc_measure::absorbed {1 21 41} {1.3 41.3}
} -match near -result {0 1 0}

test absorbed-last {the last edge with no answer} -body {
    tdc_measure::absorbed {1 21 41} {1.3 21.3}
} -match near -result {0 0 1}

test absorbed-early-answer {an answer ahead of its edge does not count} -body {
    tdc_measure::absorbed {1 21} {0.9 21.3}
} -match near -result {1 0}

test absorbed-garbled {a garbled edge fails} -body {
    tdc_measure::absorbed {1 x 41} {1.3 41.3}
} -returnCodes error -match glob -result {absorbed: inputs: "x" is not a finite number}

test absorbed-order {edges out of order fail} -body {
    tdc_measure::absorbed {21 1} {1.3 21.3}
} -returnCodes error -match glob -result {absorbed: inputs: times out of order*}

test absorbed-empty {no edges fail} -body {
    tdc_measure::absorbed {} {1.3}
} -returnCodes error -result {absorbed: no input edges}

# stale captures

test stale-none {settled words} -body {
    tdc_measure::stale {1 21 41} {10 30 50} {1.5 21.5 41.5}
} -match near -result {0 0 0}

test stale-late-stop {a stop edge after the capture} -body {
    tdc_measure::stale {1 31 41} {10 30 50} {1.5 31.5 41.5}
} -match near -result {0 1 0}

test stale-late-stop-same-word {a late stop edge whose word equals the one before} -body {
    tdc_measure::stale {1 31 41} {10 30 50} {1.5 41.5}
} -match near -result {0 1 0}

test stale-unsettled {an output moving after the capture} -body {
    tdc_measure::stale {1 21 41} {10 30 50} {1.5 21.5 30.2 41.5}
} -match near -result {0 1 0}

test stale-next-word {changes after the next stop edge belong to the next word} -body {
    tdc_measure::stale {1 21} {10 30} {1.5 21.5 22.5}
} -match near -result {0 0}

test stale-no-stop {a cycle without a stop edge} -body {
    tdc_measure::stale {1 {} 41} {10 30 50} {1.5 41.5}
} -match near -result {0 1 0}

test stale-ragged {ragged lists fail} -body {
    tdc_measure::stale {1 21} {10} {1.5}
} -returnCodes error -match glob -result {stale: 2 stop edges against 1 captures}

test stale-garbled {a garbled capture fails} -body {
    tdc_measure::stale {1 21} {10 abc} {1.5}
} -returnCodes error -match glob -result {stale: captures: "abc" is not a finite number}

# counts below a bound

test count-known {counts at errors below the bound} -body {
    tdc_measure::count_below {3 19000 0 17000 18500} {1 2 1 0 1} 18000
} -match near -result 2

test count-both-orders {a count follows its own error in either order} -body {
    list [tdc_measure::count_below {5 20000} {1 0} 18000] [tdc_measure::count_below {20000 5} {0 1} 18000] \
        [tdc_measure::count_below {5 20000} {0 1} 18000] [tdc_measure::count_below {20000 5} {1 0} 18000]
} -match near -result {1 1 0 0}

test count-signed {negative errors lie below a positive bound} -body {
    tdc_measure::count_below {-12000 12000 6999 7000} {1 1 1 1} 7000
} -match near -result 2

test count-empty {no errors fail} -body {
    tdc_measure::count_below {} {} 18000
} -returnCodes error -result {count_below: 0 errors against 0 counts}

test count-ragged {ragged lists fail} -body {
    tdc_measure::count_below {1 2} {1} 18000
} -returnCodes error -result {count_below: 2 errors against 1 counts}

test count-garbled-error {a garbled error fails} -body {
    tdc_measure::count_below {1 abc} {1 0} 18000
} -returnCodes error -match glob -result {count_below: errors: "abc" is not a finite number}

test count-garbled-count {a negative count fails} -body {
    tdc_measure::count_below {1 2} {1 -1} 18000
} -returnCodes error -result {count_below: count "-1" is not a whole number}

test count-missing-bound {a missing bound fails} -body {
    tdc_measure::count_below {1 2} {1 0} {}
} -returnCodes error -match glob -result {count_below: bound: "" is not a finite number}

# step against the interval

test fit-known {a 25 ps line fits 25 ps with half a code of offset} -body {
    set intervals {}
    for {set x 0} {$x <= 700} {incr x 5} {
        lappend intervals $x
    }
    lassign [tdc_measure::fit_step $intervals [lmap x $intervals {ideal_code $x 25}] 24] step offset
    list [expr {abs($step - 25.0) < 0.5}] [expr {$offset > 0.3 && $offset < 0.7}]
} -match near -result {1 1}

test fit-doubled {a 50 ps line fits 50 ps} -body {
    set intervals {}
    for {set x 0} {$x <= 1400} {incr x 10} {
        lappend intervals $x
    }
    lassign [tdc_measure::fit_step $intervals [lmap x $intervals {ideal_code $x 50}] 24] step
    expr {abs($step - 50.0) < 1.0}
} -match near -result 1

test fit-first-code {first and saturated codes are left out} -body {
    tdc_measure::fit_step {10 20 700 800} {1 1 24 24} 24
} -returnCodes error -match glob -result {fit_step: 0 points to fit*}

test fit-falling {a code falling with the interval fails} -body {
    tdc_measure::fit_step {100 200 300} {12 8 4} 24
} -returnCodes error -result {fit_step: code does not rise with error}

test fit-garbled {a garbled interval fails} -body {
    tdc_measure::fit_step {100 nan 300} {4 8 12} 24
} -returnCodes error -match glob -result {fit_step: intervals: "nan" is not a finite number}

test fit-ragged {ragged lists fail} -body {
    tdc_measure::fit_step {100 200 300} {4 8} 24
} -returnCodes error -match glob -result {fit_step: 3 intervals against 2 codes}

# range

test range-known {a 25 ps mid-rise line holds to 610 ps} -body {
    set errors [sweep]
    tdc_measure::range $errors [ideal_decoded $errors 25] 25.0
} -match near -result 610.0

test range-doubled-step {codes decoded with twice their step fail early} -body {
    set errors [sweep]
    expr {[tdc_measure::range $errors [ideal_decoded $errors 25 50.0] 50.0] < 60}
} -match near -result 1

test range-halved-step {codes of a 50 ps line decoded at 25 ps fail early} -body {
    set errors [sweep]
    expr {[tdc_measure::range $errors [ideal_decoded $errors 50 25.0] 25.0] < 60}
} -match near -result 1

test range-plus-half {a decode of taps plus one half fails at the first code} -body {
    set errors [sweep]
    set decoded [lmap e $errors {expr {($e > 0 ? 1 : -1) * ([ideal_code $e 25] + 0.5) * 25}}]
    tdc_measure::range $errors $decoded 25.0
} -match near -result 0.0

proc one_side_short {errors side} {
    lmap e $errors {
        set value [tdc_decode::decode [ideal_code $e 25] [expr {$e > 0}] 25.0]
        if {$side * $e > 300} {
            set value [expr {$side * 287.5}]
        }
        set value
    }
}

test range-positive-short {a short positive side sets the range} -body {
    set errors [sweep]
    set decoded [one_side_short $errors 1]
    list [tdc_measure::side_range $errors $decoded 25.0 1] [tdc_measure::side_range $errors $decoded 25.0 -1] \
        [tdc_measure::range $errors $decoded 25.0]
} -match near -result {310.0 610.0 310.0}

test range-negative-short {a short negative side sets the range} -body {
    set errors [sweep]
    set decoded [one_side_short $errors -1]
    list [tdc_measure::side_range $errors $decoded 25.0 1] [tdc_measure::side_range $errors $decoded 25.0 -1] \
        [tdc_measure::range $errors $decoded 25.0]
} -match near -result {610.0 310.0 310.0}

test range-wrong-sign {a swapped sign at 100 ps ends the side} -body {
    set errors [sweep]
    set decoded [ideal_decoded $errors 25]
    lset decoded [lsearch -exact $errors 100] -87.5
    tdc_measure::side_range $errors $decoded 25.0 1
} -match near -result 90.0

test range-stale {a stale word ends the side} -body {
    set errors [sweep]
    set decoded [ideal_decoded $errors 25]
    lset decoded [lsearch -exact $errors -300] stale
    list [tdc_measure::side_range $errors $decoded 25.0 -1] [tdc_measure::side_range $errors $decoded 25.0 1]
} -match near -result {290.0 610.0}

test range-garbled {a garbled decoded error fails} -body {
    tdc_measure::range {-10 0 10} {-12.5 abc 12.5} 25.0
} -returnCodes error -match glob -result {side_range: decoded: "abc" is not a finite number}

test range-one-side {samples on one side only fail} -body {
    tdc_measure::range {10 20 30} {12.5 12.5 37.5} 25.0
} -returnCodes error -result {side_range: no samples on side -1}

test range-step {a zero step fails} -body {
    tdc_measure::range {-10 10} {-12.5 12.5} 0
} -returnCodes error -match glob -result {side_range: step "0" is not positive}

# sign flop margin and setup

test margin-known {reset change 0.55 after the clock} -body {
    tdc_measure::sign_margin {1.0 21.0} {1.05 21.05} {1.45 21.45} {1.6} {0.8 1.0 20.8 21.0}
} -match near -result 0.55

test margin-worst-second {the smaller margin in the second cycle} -body {
    tdc_measure::sign_margin {1.0 21.0} {1.05 21.05} {1.45 21.25} {1.6 21.35} {0.8 1.0 20.8 21.0}
} -match near -result 0.3

test margin-worst-first {the smaller margin in the first cycle} -body {
    tdc_measure::sign_margin {1.0 21.0} {1.05 21.05} {1.25 21.45} {1.35 21.6} {0.8 1.0 20.8 21.0}
} -match near -result 0.3

test margin-late-clock {a clock after the change gives a negative margin} -body {
    tdc_measure::sign_margin {1.0} {1.5} {1.2} {1.3} {0.8 1.0}
} -match near -result -0.2

test margin-next-cycle {a change after the next input edge is not the reset's} -body {
    tdc_measure::sign_margin {1.0 21.0} {1.05 21.05} {1.45 21.45} {20.9 21.6} {0.8 1.0 20.8 21.0}
} -match near -result 0.55

test margin-no-change {no change after any reset fails} -body {
    tdc_measure::sign_margin {1.0} {1.05} {1.45} {0.9} {0.8 1.0}
} -returnCodes error -result {sign_margin: the reset never changed the sign flop's input}

test margin-no-clock {a stop edge without a clock fails} -body {
    tdc_measure::sign_margin {1.0 21.0} {1.05} {1.45 21.45} {1.6} {0.8 1.0 20.8 21.0}
} -returnCodes error -match glob -result {sign_margin: no sign clock or no reset after the stop edge at 21.0}

test margin-garbled {a garbled reset edge fails} -body {
    tdc_measure::sign_margin {1.0} {1.05} {x} {1.6} {0.8 1.0}
} -returnCodes error -match glob -result {sign_margin: resets: "x" is not a finite number}

test setup-known {decision 0.15 ahead of the clock} -body {
    tdc_measure::sign_setup {1.0} {1.05} {0.9} {0.8 0.81}
} -match near -result 0.15

test setup-worst-both-orders {the smaller setup in either cycle} -body {
    list [tdc_measure::sign_setup {1.0 21.0} {1.05 21.05} {0.9 20.98} {0.8 0.81 20.8 20.81}] \
        [tdc_measure::sign_setup {1.0 21.0} {1.05 21.05} {0.98 20.9} {0.8 0.81 20.8 20.81}]
} -match near -result {0.07 0.07}

test setup-previous-cycle {a change before the pair's first edge is not counted} -body {
    tdc_measure::sign_setup {21.0} {21.05} {1.6 20.9} {0.8 1.0 20.8 20.81}
} -match near -result 0.15

test setup-none {no change ahead of any clock fails} -body {
    tdc_measure::sign_setup {1.0} {1.05} {1.6} {0.8 0.81}
} -returnCodes error -result {sign_setup: the sign flop's input never changed ahead of a clock edge}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
