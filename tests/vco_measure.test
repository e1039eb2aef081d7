package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib vco_measure.tcl]

# bands 10 to 15 falling by 100 MHz, each 150 MHz wide, with a carry at 13 that rises
set table [dict create]
foreach band {10 11 12 13 14 15} low {1000e6 780e6 760e6 790e6 420e6 390e6} {
    dict set table $band [list $low [expr {$low + 150e6}]]
}

test bands-chosen-1 {fastest band holding the upper frequency, slowest holding the lower} -body {
    vco_measure::bands_chosen $table 10 15 800e6 400e6
} -result {11 15}

test bands-chosen-2 {the first band from the fast end wins when a carry holds it again} -body {
    vco_measure::bands_chosen $table 12 15 800e6 400e6
} -result {12 15}

test bands-chosen-3 {the slowest holding band wins, in either order of the readings} -body {
    set swapped [dict create 14 {390e6 540e6} 15 {420e6 570e6}]
    list [vco_measure::bands_chosen $table 14 15 800e6 400e6] [vco_measure::bands_chosen $swapped 14 15 800e6 400e6]
} -result {{{} 15} {{} 14}}

test bands-chosen-4 {no band holds the frequency} -body {
    vco_measure::bands_chosen $table 10 10 800e6 400e6
} -result {{} {}}

test bands-chosen-5 {a band of the range never read fails} -body {
    vco_measure::bands_chosen $table 9 12
} -returnCodes error -match glob -result {*band 9 was not read*}

test bands-chosen-6 {a band read at one fine end only fails} -body {
    vco_measure::bands_chosen [dict create 5 {800e6 {}}] 5 5
} -returnCodes error -match glob -result {*band 5 fine 255*}

test bands-chosen-7 {an empty range fails} -body {
    vco_measure::bands_chosen $table 12 11
} -returnCodes error -match glob -result {*empty*}

test fine-steps-1 {largest step over consecutive codes, jumps between groups ignored} -body {
    vco_measure::fine_steps [dict create 22 {{0 800.0e6} {1 800.3e6} {2 800.5e6} {15 803.0e6} {16 803.4e6}}]
} -result {400000.0 1}

test fine-steps-2 {a step down clears monotonic and counts by its size} -body {
    vco_measure::fine_steps [dict create 22 {{0 800.0e6} {1 800.3e6}} 53 {{31 400.0e6} {32 399.5e6}}]
} -result {500000.0 0}

test fine-steps-3 {the larger step wins in either band order} -body {
    list [lindex [vco_measure::fine_steps [dict create 1 {{0 1e6} {1 1.2e6}} 2 {{0 1e6} {1 1.1e6}}]] 0] \
        [lindex [vco_measure::fine_steps [dict create 1 {{0 1e6} {1 1.1e6}} 2 {{0 1e6} {1 1.2e6}}]] 0]
} -match glob -result {2000*.* 2000*.*}

test fine-steps-4 {a flat step is not monotonic} -body {
    vco_measure::fine_steps [dict create 22 {{4 800e6} {5 800e6}}]
} -result {0.0 0}

test fine-steps-5 {codes out of order fail} -body {
    vco_measure::fine_steps [dict create 22 {{5 800e6} {4 799e6}}]
} -returnCodes error -match glob -result {*out of order*}

test fine-steps-6 {a garbled frequency fails} -body {
    vco_measure::fine_steps [dict create 22 {{4 800e6} {5 nan}}]
} -returnCodes error -match glob -result {*not a finite number*}

test fine-steps-7 {no consecutive codes fails} -body {
    vco_measure::fine_steps [dict create 22 {{0 800e6} {16 803e6}}]
} -returnCodes error -match glob -result {*no pair*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
