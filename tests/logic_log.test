package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib logic_log.tcl]

set finished "case a: pass\nfailures = 3\nbench.sv:254: \$finish called at 10 (1ps)\n"

test count-known {a printed count is read} -body {
    logic_log::count $finished failures
} -result 3

test count-zero {zero is a count} -body {
    logic_log::count "reset_unknowns = 0\n" reset_unknowns
} -result 0

test count-picks-its-name {a longer name with the same start is not taken} -body {
    logic_log::count "failures_seen = 7\nfailures = 2\n" failures
} -result 2

test count-missing {a log without the count fails} -body {
    logic_log::count "case a: pass\n" failures
} -returnCodes error -match glob -result {no "failures = N"*}

test count-twice {a count printed twice fails} -body {
    logic_log::count "failures = 0\nfailures = 4\n" failures
} -returnCodes error -match glob -result {*printed 2 times*}

test count-garbled {a count that is not a number fails} -body {
    logic_log::count "failures = x3\n" failures
} -returnCodes error -match glob -result {*is not a count}

test count-negative {a negative count fails} -body {
    logic_log::count "failures = -1\n" failures
} -returnCodes error -match glob -result {*is not a count}

test finished-known {a run that reached \$finish} -body {
    logic_log::finished $finished
} -result 1

test finished-fatal {a fatal stop is no finish} -body {
    logic_log::finished "FATAL: bench.sv:10: no plant table\n\$finish called\n"
} -result 0

test finished-cut {a log cut short is no finish} -body {
    logic_log::finished "case a: pass\n"
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
