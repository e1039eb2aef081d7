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

test band-fit-1 {the fit passes through both extremes, less the fine range at the top} -body {
    set fit [vco_measure::band_fit 1500e6 300e6 1.07]
    list [format %.4g [vco_measure::fit_frequency $fit 63]] [format %.4g [expr {1.07 * [vco_measure::fit_frequency $fit 0]}]]
} -result {3e+08 1.5e+09}

test band-fit-2 {frequency falls with the band, by the same ratio at every band step} -body {
    set fit [vco_measure::band_fit [expr {300e6 * 1.07 * pow(1.02, 63)}] 300e6 1.07]
    list [format %.5f [expr {[vco_measure::fit_frequency $fit 10] / [vco_measure::fit_frequency $fit 11]}]] \
        [expr {[vco_measure::fit_frequency $fit 40] < [vco_measure::fit_frequency $fit 39]}]
} -result {1.02000 1}

test band-fit-3 {fit_band inverts fit_frequency, fractions included} -body {
    set fit [vco_measure::band_fit 1523e6 304.2e6]
    list [format %.3f [vco_measure::fit_band $fit [vco_measure::fit_frequency $fit 22.5]]] \
        [format %.3f [vco_measure::fit_band $fit 304.2e6]]
} -result {22.500 63.000}

test band-fit-4 {extremes in the wrong order fail} -body {
    vco_measure::band_fit 300e6 1500e6
} -returnCodes error -match glob -result {*leave no band step*}

test band-fit-5 {a missing extreme fails} -body {
    vco_measure::band_fit {} 300e6
} -returnCodes error -match glob -result {*band 0 fine 255*not a finite number*}

test band-fit-6 {a garbled frequency to place fails} -body {
    vco_measure::fit_band [vco_measure::band_fit 1500e6 300e6] nan
} -returnCodes error -match glob -result {*not a finite number*}

test fine-settle-1 {a one-code rise inside a group waits short, at the bottom and the top} -body {
    list [vco_measure::fine_settle 4 5 4e-9 8e-9] [vco_measure::fine_settle 240 241 4e-9 8e-9] \
        [vco_measure::fine_settle 254 255 4e-9 8e-9]
} -result {4e-9 4e-9 4e-9}

test fine-settle-2 {a carry waits long, and so does the same change downwards} -body {
    list [vco_measure::fine_settle 15 16 4e-9 8e-9] [vco_measure::fine_settle 239 240 4e-9 8e-9] \
        [vco_measure::fine_settle 16 15 4e-9 8e-9] [vco_measure::fine_settle 5 4 4e-9 8e-9]
} -result {8e-9 8e-9 8e-9 8e-9}

test fine-settle-3 {a jump between groups waits long} -body {
    list [vco_measure::fine_settle 16 31 4e-9 8e-9] [vco_measure::fine_settle 224 239 4e-9 8e-9]
} -result {8e-9 8e-9}

test fine-settle-4 {a code out of range or garbled fails} -body {
    list [catch {vco_measure::fine_settle 255 256 4e-9 8e-9} first] [catch {vco_measure::fine_settle x 1 4e-9 8e-9} second] $second
} -match glob -result {1 1 *"x" is not an integer*}

# band 0 to band 1 steps 20 MHz at both ends in a 0.2 MHz lsb; band 5 to band 6 has lsbs of
# 0.2 and 0.4 MHz and steps 20 MHz at fine 0 and -31 MHz at fine 255
set steps [dict create 0 {1000e6 1051e6} 1 {980e6 1031e6} 2 {990e6 1041e6} 3 {900e6 951e6} \
    5 {500e6 551e6} 6 {480e6 582e6}]

test band-steps-1 {an even step reads its codes at both ends} -body {
    lassign [vco_measure::band_steps $steps 0 1] least least_band greatest greatest_band
    list [format %.1f $least] $least_band [format %.1f $greatest] $greatest_band
} -result {100.0 0 100.0 0}

test band-steps-2 {either lsb and either end, so the worst of both signs is kept} -body {
    lassign [vco_measure::band_steps $steps 5 6] least - greatest
    list [format %.1f $least] [format %.1f $greatest]
} -result {-155.0 100.0}

test band-steps-3 {a carry that runs backwards and one too large are found over a range} -body {
    lassign [vco_measure::band_steps $steps 0 3] least least_band greatest greatest_band
    list [format %.1f $least] $least_band [format %.1f $greatest] $greatest_band
} -result {-50.0 1 450.0 2}

test band-steps-4 {the worst pair wins in either order of the range} -body {
    set forward [dict create 0 {1000e6 1051e6} 1 {990e6 1041e6} 2 {950e6 1001e6}]
    set backward [dict create 0 {1000e6 1051e6} 1 {960e6 1011e6} 2 {950e6 1001e6}]
    list [lrange [vco_measure::band_steps $forward 0 2] 0 1] [lrange [vco_measure::band_steps $backward 0 2] 0 1]
} -match glob -result {{50.0* 0} {50.0* 1}}

test band-steps-5 {a band missing, read at one end, or running the wrong way fails} -body {
    list [catch {vco_measure::band_steps $steps 3 5} first] $first \
        [catch {vco_measure::band_steps [dict create 0 {1e9 {}} 1 {9e8 1e9}] 0 1} second] $second \
        [catch {vco_measure::band_steps [dict create 0 {1e9 9e8} 1 {9e8 1e9}] 0 1} third] $third
} -match glob -result {1 *band 4 was not read* 1 *band 0 fine 255* 1 *wrong way*}

test band-steps-6 {a range without a pair fails} -body {
    vco_measure::band_steps $steps 2 2
} -returnCodes error -match glob -result {*no pair*}

test hop-codes-1 {equal lsbs straddle the middle by the pitch} -body {
    vco_measure::hop_codes $steps 0
} -result {78 178}

test hop-codes-2 {unequal lsbs still match in frequency} -body {
    vco_measure::hop_codes $steps 5
} -result {137 118}

test hop-codes-3 {a pitch beyond the fine range is clamped to the ends} -body {
    vco_measure::hop_codes [dict create 0 {1000e6 1051e6} 1 {1080e6 1131e6}] 0
} -result {255 0}

# edges every 1 ns, the hop at 10.5 ns
proc hop_edges {stretches {after 1.0}} {
    set edges {}
    for {set k 0} {$k <= 10} {incr k} { lappend edges [expr {$k * 1e-9}] }
    set time 10e-9
    for {set k 0} {$k < 20} {incr k} {
        set time [expr {$time + $after * 1e-9 + ($k < [llength $stretches] ? [lindex $stretches $k] : 0.0)}]
        lappend edges $time
    }
    return $edges
}

test hop-error-1 {one period stretched by 100 ps} -body {
    format %.1f [expr {[vco_measure::hop_error [hop_edges {100e-12}] 10.5e-9 5e-9 4e-9] * 1e12}]
} -result {100.0}

test hop-error-2 {two stretched periods double it, and a short one turns its sign} -body {
    list [format %.1f [expr {[vco_measure::hop_error [hop_edges {100e-12 100e-12}] 10.5e-9 5e-9 4e-9] * 1e12}]] \
        [format %.1f [expr {[vco_measure::hop_error [hop_edges {-100e-12}] 10.5e-9 5e-9 4e-9] * 1e12}]]
} -result {200.0 -100.0}

test hop-error-3 {a settled period that differs from the one before costs nothing} -body {
    format %.3f [expr {[vco_measure::hop_error [hop_edges {} 1.01] 10.5e-9 5e-9 4e-9] * 1e12}]
} -result {0.000}

test hop-error-4 {a stretch after the window is left out} -body {
    set edges [hop_edges {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 100e-12}]
    format %.1f [expr {[vco_measure::hop_error $edges 10.5e-9 5e-9 4e-9] * 1e12}]
} -result {0.0}

test hop-error-5 {no reference span, no edge before the hop, or garbled edges fail} -body {
    list [catch {vco_measure::hop_error [hop_edges {}] 10.5e-9 5e-9 0.5e-9} first] $first \
        [catch {vco_measure::hop_error [hop_edges {}] -1e-9 5e-9 4e-9} second] $second \
        [catch {vco_measure::hop_error {0 1e-9 x} 0.5e-9 1e-9 1e-9} third] $third \
        [catch {vco_measure::hop_error {0 2e-9 1e-9} 0.5e-9 1e-9 1e-9} fourth] $fourth
} -match glob -result {1 *reference span* 1 *no edge before* 1 *not a finite number* 1 *out of order*}

test extremes-1 {least and greatest inside the window only} -body {
    vco_measure::extremes {0 1 2 3 4} {5.0 -0.3 1.9 2.1 -7} 1 3
} -result {-0.3 2.1}

test extremes-2 {an empty window or a garbled sample fails} -body {
    list [catch {vco_measure::extremes {0 1} {1 2} 5 6} first] $first \
        [catch {vco_measure::extremes {0 1} {1 nan} 0 1} second] $second
} -match glob -result {1 *no sample* 1 *not a finite number*}

test edge-delay-1 {mean delay to the last earlier edge} -body {
    format %.3f [vco_measure::edge_delay {0 1 2 3} {0.3 1.3 2.35} 0 3]
} -result {0.317}

test edge-delay-2 {edges outside the window are left out, and a late edge is not the cause} -body {
    format %.3f [vco_measure::edge_delay {0 1 2 3} {0.9 1.2 2.2} 1 2.5]
} -result {0.200}

test edge-delay-3 {no earlier edge, no edge in the window, or a garbled edge fails} -body {
    list [catch {vco_measure::edge_delay {1 2} {0.5} 0 1} first] $first \
        [catch {vco_measure::edge_delay {0 1} {0.5} 2 3} second] $second \
        [catch {vco_measure::edge_delay {0 1} {x} 0 1} third] $third
} -match glob -result {1 *no cause* 1 *no edge in* 1 *not a finite number*}

test period-step-1 {one period stretched by 100 ps after the hop} -body {
    format %.1f [expr {[vco_measure::period_step [hop_edges {0 100e-12}] 10.5e-9 8e-9 5e-9] * 1e12}]
} -result {100.0}

test period-step-2 {a short period reads negative, and the period straddling the hop counts} -body {
    set edges [hop_edges {-100e-12}]
    list [format %.1f [expr {[vco_measure::period_step $edges 10.5e-9 8e-9 5e-9] * 1e12}]] \
        [format %.1f [expr {[vco_measure::period_step $edges 10.0e-9 8e-9 5e-9] * 1e12}]]
} -result {-100.0 -100.0}

test period-step-3 {the larger excursion wins in either order} -body {
    list [format %.1f [expr {[vco_measure::period_step [hop_edges {80e-12 -120e-12}] 10.5e-9 8e-9 5e-9] * 1e12}]] \
        [format %.1f [expr {[vco_measure::period_step [hop_edges {-120e-12 80e-12}] 10.5e-9 8e-9 5e-9] * 1e12}]]
} -result {-120.0 -120.0}

test period-step-4 {whole pairs of periods before the hop, a settled change counts, a late one does not} -body {
    set alternating {}
    for {set k 0} {$k <= 10} {incr k} { lappend alternating [expr {$k * 1e-9 + ($k % 2) * 50e-12}] }
    for {set k 1} {$k <= 10} {incr k} { lappend alternating [expr {10e-9 + $k * 1.02e-9}] }
    list [format %.1f [expr {[vco_measure::period_step $alternating 10.5e-9 8e-9 5e-9] * 1e12}]] \
        [format %.1f [expr {abs([vco_measure::period_step [hop_edges {0 0 0 0 0 0 0 300e-12}] 10.5e-9 8e-9 5e-9]) * 1e12}]]
} -result {20.0 0.0}

test period-step-5 {too few edges before, none after, or garbled or unordered edges fail} -body {
    list [catch {vco_measure::period_step [hop_edges {}] 10.5e-9 1.2e-9 5e-9} first] $first \
        [catch {vco_measure::period_step [hop_edges {}] 30.5e-9 8e-9 5e-9} second] $second \
        [catch {vco_measure::period_step {0 1e-9 2e-9 x 4e-9} 3.5e-9 4e-9 1e-9} third] $third \
        [catch {vco_measure::period_step {0 2e-9 1e-9 3e-9} 2.5e-9 3e-9 1e-9} fourth] $fourth
} -match glob -result {1 *edges in the span before* 1 *no period ends* 1 *not a finite number* 1 *out of order*}

test window-mean-1 {a ramp averages to its middle, cut inside samples} -body {
    format %.4f [vco_measure::window_mean {0 1 2 3 4} {0 1 2 3 4} 0.5 3.0]
} -result {1.7500}

test window-mean-2 {a step is weighted by time, not by sample count} -body {
    format %.5f [vco_measure::window_mean {0 1 1.1 1.2 1.3 4} {0.6 0.6 0.7 0.7 0.7 0.7} 0 4]
} -result {0.67375}

test window-mean-3 {a window ending a rounding past the last sample reads the samples} -body {
    format %.4f [vco_measure::window_mean {0 1 2} {0 1 2} 1 [expr {2 + 1e-12}]]
} -result {1.5000}

test window-mean-4 {a window beyond the samples, an empty window, or a garbled value fails} -body {
    list [catch {vco_measure::window_mean {0 1 2} {1 1 1} 1 3} first] $first \
        [catch {vco_measure::window_mean {0 1 2} {1 1 1} 1 1} second] $second \
        [catch {vco_measure::window_mean {0 1 2} {1 nan 1} 0 2} third] $third \
        [catch {vco_measure::window_mean {0 1 2} {1 1} 0 2} fourth] $fourth
} -match glob -result {1 *do not cover* 1 *empty* 1 *not a finite number* 1 *times against*}

# 800 MHz at vk 0.66 V; 50 mV on the supply moves vk 18.35 mV and the ring 4.335 MHz;
# vk alone moved 70 mV moves the ring 7.35 MHz
test vk-pushing-1 {slope on vk, vk per supply volt, and the share through vk} -body {
    lassign [vco_measure::vk_pushing {800e6 0.66} {804.335e6 0.67835} {807.35e6 0.73} 0.05 1e-3] \
        slope ratio total through share
    list [format %.1f [expr {$slope / 1e6}]] [format %.3f $ratio] [format %.2f [expr {$total / 1e6}]] \
        [format %.3f [expr {$through / 1e6}]] [format %.1f $share]
} -result {105.0 0.367 86.70 38.535 44.4}

test vk-pushing-2 {a negative slope on vk reads negative, as does a move down} -body {
    lassign [vco_measure::vk_pushing {800e6 0.66} {804.335e6 0.67835} {807.35e6 0.59} 0.05 1e-3] slope - - - share
    list [format %.1f [expr {$slope / 1e6}]] [format %.1f $share]
} -result {-105.0 -44.4}

test vk-pushing-3 {a move too small to read, a garbled or missing reading, or no step fails} -body {
    list [catch {vco_measure::vk_pushing {800e6 0.66} {804e6 0.678} {800.1e6 0.6605} 0.05 1e-3} first] $first \
        [catch {vco_measure::vk_pushing {800e6 0.66} {804e6 nan} {807e6 0.73} 0.05 1e-3} second] $second \
        [catch {vco_measure::vk_pushing {800e6 0.66} {804e6} {807e6 0.73} 0.05 1e-3} third] $third \
        [catch {vco_measure::vk_pushing {800e6 0.66} {804e6 0.678} {807e6 0.73} 0 1e-3} fourth] $fourth
} -match glob -result {1 *vk moved 0.5 mV* 1 *supply vk*not a finite number* 1 *not {frequency vk}* 1 *not positive*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
