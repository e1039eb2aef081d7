package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]

# pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime cutime cstime ...
set record "4242 (tcl sh) x) R 1 4242 4242 0 -1 4194560 900 12000 0 3 17 5 250 50 20 0 1 0 100"

test cpu-1 {children times summed at the given tick} -body {
    spice::child_cpu_seconds $record 100
} -result 3.0

test cpu-2 {own times are not counted} -body {
    spice::child_cpu_seconds [string map {" 17 5 250 50 " " 900 900 250 50 "} $record] 100
} -result 3.0

test cpu-3 {the tick rate divides the sum} -body {
    spice::child_cpu_seconds [string map {" 250 50 20 " " 50 250 20 "} $record] 50
} -result 6.0

test cpu-4 {a record cut short fails} -body {
    spice::child_cpu_seconds "4242 (tclsh) R 1 4242" 100
} -returnCodes error -match glob -result {*unreadable*}

test cpu-5 {a garbled record fails} -body {
    spice::child_cpu_seconds "no command field" 100
} -returnCodes error -match glob -result {*no command field*}

test cpu-6 {a bad tick fails} -body {
    spice::child_cpu_seconds $record 0
} -returnCodes error -match glob -result {*unreadable*}

test cpu-7 {a child that spins for about half a second is counted} -body {
    set before [spice::child_cpu_seconds]
    exec [info nameofexecutable] << {
        set end [expr {[clock milliseconds] + 500}]
        while {[clock milliseconds] < $end} {}
    }
    set spent [expr {[spice::child_cpu_seconds] - $before}]
    expr {$spent > 0.3 && $spent < 1.5}
} -result 1

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
