package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib div_measure.tcl]

# times in ns, clk rising at every whole ns, divided edges 0.1 ns after their clk edge
proc clock_edges {} {
    set edges {}
    for {set k 1} {$k <= 100} {incr k} {
        lappend edges [expr {double($k)}]
    }
    return $edges
}

proc divided {args} {
    lmap edge $args {expr {$edge + 0.1}}
}

proc summary {result} {
    list [dict get $result latency] [dict get $result offset] [dict get $result counts] \
        [dict get $result wrong] [dict get $result aperture]
}

test restart-1 {a right restart at N = 8 has no wrong period} -body {
    summary [div_measure::restart [clock_edges] [divided 8 16 24] 8 0.5 30 2 0.25]
} -result {8 0 {8 8} 0 0}

test restart-2 {a first edge one clk edge late is one wrong period} -body {
    summary [div_measure::restart [clock_edges] [divided 9 17 25] 8 0.5 30 2 0.25]
} -result {9 1 {8 8} 1 0}

test restart-3 {a first edge one clk edge early is one wrong period} -body {
    summary [div_measure::restart [clock_edges] [divided 7 15 23] 8 0.5 30 2 0.25]
} -result {7 -1 {8 8} 1 0}

test restart-4 {dividing by twice N is caught in the period and the missing one} -body {
    summary [div_measure::restart [clock_edges] [divided 8 24] 8 0.5 30 2 0.25]
} -result {8 0 16 2 0}

test restart-5 {dividing by half of N} -body {
    summary [div_measure::restart [clock_edges] [divided 8 12 16 20 24 28] 8 0.5 30 2 0.25]
} -result {8 0 {4 4 4 4 4} 5 0}

test restart-6 {one long period among three is counted once} -body {
    summary [div_measure::restart [clock_edges] [divided 16 32 49 65] 16 0.5 70 3 0.25]
} -result {16 0 {16 17 16} 1 0}

test restart-7 {one edge late is accepted only when start fell inside the aperture} -body {
    list [summary [div_measure::restart [clock_edges] [divided 9 17 25] 8 0.9 30 2 0.25]] \
        [summary [div_measure::restart [clock_edges] [divided 9 17 25] 8 0.7 30 2 0.25]]
} -result {{9 1 {8 8} 0 1} {9 1 {8 8} 1 0}}

test restart-8 {two edges late is wrong even inside the aperture} -body {
    summary [div_measure::restart [clock_edges] [divided 10 18 26] 8 0.9 30 2 0.25]
} -result {10 2 {8 8} 1 1}

test restart-9 {one edge early is wrong inside the aperture too} -body {
    summary [div_measure::restart [clock_edges] [divided 7 15 23] 8 0.9 30 2 0.25]
} -result {7 -1 {8 8} 1 1}

test restart-10 {no divided edge counts the first edge and every period as wrong} -body {
    summary [div_measure::restart [clock_edges] {} 12 0.5 30 2 0.25]
} -result {{} {} {} 3 0}

test restart-11 {edges outside the window are not counted} -body {
    summary [div_measure::restart [clock_edges] [divided 0 8 16 24 32] 8 0.5 25 2 0.25]
} -result {8 0 {8 8} 0 0}

test restart-12 {a divided edge at the time of a clk edge counts that edge} -body {
    summary [div_measure::restart [clock_edges] {8.0 16.0 24.0} 8 0.5 30 2 0.25]
} -result {8 0 {8 8} 0 0}

test restart-13 {margin to the next clk edge} -body {
    dict get [div_measure::restart [clock_edges] [divided 12 24] 12 3.75 30 1 0.25] margin
} -result 0.25

test restart-14 {a garbled clk edge fails} -body {
    div_measure::restart {1.0 2.0 x 4.0} [divided 3] 2 0.5 5 1 0.25
} -returnCodes error -match glob -result {*"x" is not a finite number*}

test restart-15 {clk edges out of order fail} -body {
    div_measure::restart {1.0 3.0 2.0 4.0} [divided 3] 2 0.5 5 1 0.25
} -returnCodes error -match glob -result {*out of order*}

test restart-16 {a divided edge that is not a number fails} -body {
    div_measure::restart [clock_edges] {8.1 nan} 8 0.5 30 1 0.25
} -returnCodes error -match glob -result {*not a finite number*}

test restart-17 {a fractional ratio fails} -body {
    div_measure::restart [clock_edges] [divided 8] 8.5 0.5 30 1 0.25
} -returnCodes error -match glob -result {*not a positive integer*}

test restart-18 {an empty window fails} -body {
    div_measure::restart [clock_edges] [divided 8] 8 30 30 1 0.25
} -returnCodes error -match glob -result {*is empty*}

test restart-19 {no clk edge after start fails} -body {
    div_measure::restart {1.0 2.0} {} 8 2.5 30 1 0.25
} -returnCodes error -match glob -result {*no clk edge*}

test restart-20 {a missing start fall fails} -body {
    div_measure::restart [clock_edges] [divided 8] 8 {} 30 1 0.25
} -returnCodes error -match glob -result {*not a finite number*}

test restart-21 {a period count of zero fails} -body {
    div_measure::restart [clock_edges] [divided 8] 8 0.5 30 0 0.25
} -returnCodes error -match glob -result {*not a positive integer*}

test worst-offset-1 {the larger error wins in either order} -body {
    list [div_measure::worst_offset {0 1 -2}] [div_measure::worst_offset {-2 1 0}] \
        [div_measure::worst_offset {0 2 -1}] [div_measure::worst_offset {-1 2 0}]
} -result {-2 -2 2 2}

test worst-offset-2 {the earlier of two equal errors is kept} -body {
    list [div_measure::worst_offset {1 -1}] [div_measure::worst_offset {-1 1}]
} -result {1 -1}

test worst-offset-3 {no error gives zero} -body {
    div_measure::worst_offset {0 0 0}
} -result 0

test worst-offset-4 {no offsets fail} -body {
    div_measure::worst_offset {}
} -returnCodes error -match glob -result {*no latency offsets*}

test worst-offset-5 {a garbled offset fails} -body {
    div_measure::worst_offset {0 one}
} -returnCodes error -match glob -result {*not an integer*}

test control-skew-1 {largest distance to the nearest start rise, in either order} -body {
    list [format %.2f [div_measure::control_skew {10.0 30.0} {10.05 30.3 29.9}]] \
        [format %.2f [div_measure::control_skew {10.0 30.0} {29.9 30.3 10.05}]]
} -result {0.30 0.30}

test control-skew-2 {a bit changing half a cycle off is seen} -body {
    format %.1f [div_measure::control_skew {10.0 30.0} {20.0}]
} -result 10.0

test control-skew-3 {no start rise fails} -body {
    div_measure::control_skew {} {10.0}
} -returnCodes error -match glob -result {*never rises*}

test control-skew-4 {a garbled bit edge fails} -body {
    div_measure::control_skew {10.0} {10.0 abc}
} -returnCodes error -match glob -result {*not a finite number*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
