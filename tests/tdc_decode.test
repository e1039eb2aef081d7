package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib tdc_decode.tcl]

proc sweep {} {
    set errors {}
    for {set e -1000} {$e <= 1000} {incr e 10} {
        lappend errors $e
    }
    return $errors
}

proc ideal_codes {errors step} {
    lmap e $errors {expr {min(24, int(floor(abs($e) / double($step))))}}
}

proc ideal_signs {errors} {
    lmap e $errors {expr {$e > 0}}
}

test fit-known {a 25 ps code sequence fits 25 ps} -body {
    set errors [sweep]
    lassign [tdc_decode::fit_step $errors [ideal_codes $errors 25] 24] step offset
    expr {abs($step - 25.0) < 0.5 && $offset < 0 && $offset > -1}
} -result 1

test step-doubled-fit {a doubled step is fitted as such} -body {
    set errors [sweep]
    lassign [tdc_decode::fit_step $errors [ideal_codes $errors 50] 24] step
    expr {abs($step - 50.0) < 1.0}
} -result 1

test sign-right {right signs give no errors} -body {
    set errors [sweep]
    tdc_decode::sign_errors $errors [ideal_signs $errors] 2
} -result 0

test sign-swapped {swapped signs are all caught outside the dead band} -body {
    set errors [concat [sweep] {-1 1 -2 2}]
    set signs [lmap s [ideal_signs $errors] {expr {!$s}}]
    tdc_decode::sign_errors $errors $signs 2
} -result 202

test sign-one-wrong {one wrong sign is counted} -body {
    set errors {-30 -2 2 30}
    tdc_decode::sign_errors $errors {0 0 1 0} 2
} -result 1

test code-count {code counts ones} -body {
    tdc_decode::code [concat [lrepeat 7 1] [lrepeat 17 0]] 24
} -result 7

test code-short {a short word fails} -body {
    tdc_decode::code {1 1 0} 24
} -returnCodes error -match glob -result {code: 3 bits*}

test bits-middle {a level in the middle band fails} -body {
    tdc_decode::bits {0.0 1.8 0.9} 1.8
} -returnCodes error -match glob -result {bits: level 0.9*}

test ragged-fit {ragged lists fail the fit} -body {
    tdc_decode::fit_step {10 20 30 40} {1 2 3} 24
} -returnCodes error -match glob -result {fit_step: lists*}

test ragged-sign {ragged lists fail the sign count} -body {
    tdc_decode::sign_errors {10 20 30} {1 1} 2
} -returnCodes error -match glob -result {sign_errors: lists*}

test empty-fit {empty input fails the fit} -body {
    tdc_decode::fit_step {} {} 24
} -returnCodes error -match glob -result {fit_step: no samples}

test saturated-fit {a saturated sequence cannot be fitted} -body {
    tdc_decode::fit_step {100 200 300} {24 24 24} 24
} -returnCodes error -match glob -result {fit_step: 0 points to fit*}

test decode-mid-rise {three taps with the reference first read 2.5 steps} -body {
    tdc_decode::decode 3 1 25.0
} -result 62.5

test decode-negative {three taps with the divided edge first read -2.5 steps} -body {
    tdc_decode::decode 3 0 25.0
} -result -62.5

test decode-zero-taps {no taps read as one} -body {
    list [tdc_decode::decode 0 1 20.0] [tdc_decode::decode 1 0 20.0]
} -result {10.0 -10.0}

test decode-saturated {a full line reads 23.5 steps} -body {
    tdc_decode::decode 24 1 40.0
} -result 940.0

test decode-sign {a sign other than 0 or 1 fails} -body {
    tdc_decode::decode 3 -1 25.0
} -returnCodes error -result {decode: sign "-1" is not 0 or 1}

test decode-taps {a garbled tap count fails} -body {
    tdc_decode::decode 2.5 1 25.0
} -returnCodes error -result {decode: taps "2.5" is not a count}

test decode-step {a zero step fails} -body {
    tdc_decode::decode 3 1 0
} -returnCodes error -result {decode: step "0" is not positive}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
