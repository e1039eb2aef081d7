package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches lib measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# expected is "value ... +- tolerance"
proc within {expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-2]
    if {[lindex $expected end-1] ne "+-" || [llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values result $actual {
        if {![string is double -strict $result] || abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch within within

proc write_wrdata {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
        puts $channel " [join [lmap column $columns {format %.8e [lindex $column $i]}] {  }]"
    }
    close $channel
}

set frequency 400e6
set period [expr {1.0 / $frequency}]
set steps_per_period 200
set times {}
set sine {}
for {set i 0} {$i <= 20 * $steps_per_period} {incr i} {
    set time [expr {$i * $period / $steps_per_period}]
    lappend times $time
    lappend sine [expr {sin(2 * acos(-1) * $frequency * $time)}]
}
write_wrdata [file join $scratch sine.data] {time v(sine)} [list $times $sine]
lassign [measure::read_columns [file join $scratch sine.data] 2] sine_times sine_values

# read_columns
test read_columns-1 {reads every column of a wrdata file} {
    measure::read_columns [file join $cases measure_good.data] 3
} {{0.0 1e-10 2e-10} {0.0 0.9 1.8} {1.8 0.9 0.0}}

test read_columns-2 {a generated sine reads back} {
    list [llength $sine_times] [expr {abs([lindex $sine_times end] - 20 * $period) < 1e-18}]
} [list [expr {20 * $steps_per_period + 1}] 1]

test read_columns-3 {missing file fails} -body {
    measure::read_columns [file join $cases measure_absent.data] 3
} -returnCodes error -match glob -result {*no file*measure_absent.data}

test read_columns-4 {empty file fails} -body {
    measure::read_columns [file join $cases measure_empty.data] 3
} -returnCodes error -match glob -result {*measure_empty.data has no data rows}

test read_columns-5 {ragged row fails} -body {
    measure::read_columns [file join $cases measure_ragged.data] 3
} -returnCodes error -match glob -result {*measure_ragged.data line 3 has 2 fields, expected 3}

test read_columns-6 {text field fails} -body {
    measure::read_columns [file join $cases measure_text.data] 3
} -returnCodes error -match glob -result {*measure_text.data line 3: "garbled" is not a finite number}

test read_columns-7 {wrong column count fails} -body {
    measure::read_columns [file join $cases measure_good.data] 2
} -returnCodes error -match glob -result {*header has 3 names, expected 2}

test read_columns-8 {nan and inf fields fail} -body {
    set path [file join $scratch diverged.data]
    set results {}
    foreach field {nan inf} {
        set channel [open $path w]
        puts $channel " time  v(a)\n 0.0  1.0\n 1e-9  $field"
        close $channel
        lappend results [catch {measure::read_columns $path 2} message] $message
    }
    set results
} -match glob -result {1 {*line 3: "nan" is not a finite number} 1 {*line 3: "inf" is not a finite number}}

# crossings
test crossings-1 {rising crossings of a sine at +0.5} -body {
    lrange [measure::crossings $sine_times $sine_values 0.5 rise] 0 1
} -match within -result [list [expr {$period / 12}] [expr {13 * $period / 12}] +- 1e-13]

test crossings-2 {falling crossings of a sine at +0.5} -body {
    lrange [measure::crossings $sine_times $sine_values 0.5 fall] 0 1
} -match within -result [list [expr {5 * $period / 12}] [expr {17 * $period / 12}] +- 1e-13]

test crossings-3 {interpolates between samples} {
    list [measure::crossings {0 1 2 3} {0 2 2 0} 1.5 rise] [measure::crossings {0 1 2 3} {0 2 2 0} 1.5 fall]
} {0.75 2.25}

test crossings-4 {unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {crossings: edge "up" is not rise or fall}

test crossings-5 {unequal lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times against 2 values}

test crossings-6 {a text value or time fails, even away from any crossing} -body {
    list [catch {measure::crossings {0 1 2 3} {0 0 garbled 2} 1.5 rise} first] $first \
        [catch {measure::crossings {0 1 x 3} {0 0 0 2} 1.5 rise} second] $second
} -match glob -result {1 {*value at 2: "garbled" is not a finite number} 1 {*time: "x" is not a finite number}}

# periods
test periods-1 {differences of successive edges} {
    measure::periods {0 1 3 6}
} {1 2 3}

test periods-2 {one edge fails} -body {
    measure::periods {5}
} -returnCodes error -match glob -result {*1 edges, need at least 2}

# frequency
test frequency-1 {400 MHz sine} -body {
    measure::frequency $sine_times $sine_values 0.0 1e-9 40e-9
} -match within -result {400e6 +- 40e3}

test frequency-2 {crossings outside the window are ignored} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set values {0 1 0 1 0 1 0 0 1 0 0 1 0 0 1 0}
    measure::frequency $times $values 0.5 5 15
} -match within -result {0.3333333333 +- 1e-9}

test frequency-3 {too few crossings fail} -body {
    measure::frequency $sine_times $sine_values 0.0 1e-9 6e-9
} -returnCodes error -match glob -result {*2 rising crossings*need at least 3}

# frequency_even
# rising edges 2.4 ns and 2.6 ns apart in turn, falling edges placed unevenly
proc alternating {count} {
    set times {0.0}
    set values {0.0}
    set rise 1e-9
    for {set k 0} {$k < $count} {incr k} {
        set fall [expr {$rise + ($k % 3 + 1) * 0.4e-9}]
        lappend times [expr {$rise - 1e-12}] [expr {$rise + 1e-12}] [expr {$fall - 1e-12}] [expr {$fall + 1e-12}]
        lappend values -1.0 1.0 1.0 -1.0
        set rise [expr {$rise + ($k % 2 ? 2.6e-9 : 2.4e-9)}]
    }
    return [list $times $values]
}
lassign [alternating 12] alternating_times alternating_values

test frequency_even-1 {alternating periods give their mean} -body {
    measure::frequency_even $alternating_times $alternating_values 0.0 0.5e-9 30e-9
} -match within -result {400e6 +- 1e3}

test frequency_even-2 {an odd count of periods drops the first} -body {
    measure::frequency_even $alternating_times $alternating_values 0.0 0.5e-9 8.5e-9
} -match within -result {400e6 +- 1e3}

test frequency_even-3 {the plain estimate over the same odd count is off} -body {
    expr {abs([measure::frequency $alternating_times $alternating_values 0.0 0.5e-9 8.5e-9] - 400e6) > 5e6}
} -result 1

test frequency_even-4 {the inverted signal is read on its own rising edges} -body {
    measure::frequency_even $alternating_times [lmap value $alternating_values {expr {-$value}}] 0.0 0.5e-9 30e-9
} -match within -result {393.7008e6 +- 1e3}

test frequency_even-7 {the earliest period is the one dropped} -body {
    set times {0 0.5 1.5 3.5 4.5 5.5 6.5 7.5 8.5 9}
    set values {0 0 1 0 1 0 1 0 1 1}
    measure::frequency_even $times $values 0.5 0 9
} -match within -result {0.5 +- 1e-9}

test frequency_even-5 {two rising crossings fail} -body {
    measure::frequency_even $alternating_times $alternating_values 0.0 0.5e-9 4e-9
} -returnCodes error -match glob -result {*2 rising crossings*need at least 3}

test frequency_even-6 {an empty window fails} -body {
    measure::frequency_even $alternating_times $alternating_values 0.0 5e-9 5e-9
} -returnCodes error -match glob -result {*is empty}

# period_pp
test period_pp-1 {longest period first} -body {
    measure::period_pp {0 1.5 2.5 3.5 4.5} 0 10
} -match within -result {0.5 +- 1e-12}

test period_pp-2 {longest period last} -body {
    measure::period_pp {0 1 2 3 4.5} 0 10
} -match within -result {0.5 +- 1e-12}

test period_pp-3 {shortest period first and longest last} -body {
    measure::period_pp {0 0.8 1.8 2.8 4.3} 0 10
} -match within -result {0.7 +- 1e-12}

test period_pp-4 {periods leaving the window are ignored} -body {
    measure::period_pp {0 3 4 5 6 9} 2.5 6
} -match within -result {0.0 +- 1e-12}

test period_pp-5 {one period fails} -body {
    measure::period_pp {0 1 2 3} 1.5 3
} -returnCodes error -match glob -result {*1 periods*need at least 2}

test period_pp-6 {a text edge fails, even outside the window} -body {
    measure::period_pp {0 1 2 3 4 garbled} 0 4
} -returnCodes error -match glob -result {period_pp: edge: "garbled" is not a finite number}

# phase_errors
set reference {}
for {set k 0} {$k < 10} {incr k} {
    lappend reference [expr {$k * 20e-9}]
}

test phase_errors-1 {divided clock 30 ps late} -body {
    measure::phase_errors $reference [lmap edge $reference {expr {$edge + 30e-12}}]
} -match within -result {30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 +- 1e-15}

test phase_errors-2 {divided clock 30 ps early} -body {
    measure::phase_errors $reference [lmap edge $reference {expr {$edge - 30e-12}}]
} -match within -result {-30e-12 -30e-12 -30e-12 -30e-12 -30e-12 -30e-12 -30e-12 -30e-12 -30e-12 -30e-12 +- 1e-15}

test phase_errors-3 {nearest edge is taken} -body {
    measure::phase_errors {0 20e-9 40e-9} {-9e-9 5e-12 11e-9 19.99e-9 28e-9 40.02e-9}
} -match within -result {5e-12 -10e-12 20e-12 +- 1e-15}

test phase_errors-4 {no divided edge near a reference edge fails} -body {
    measure::phase_errors {0 20e-9 40e-9} {0 20e-9 51e-9}
} -returnCodes error -match glob -result {*no divided edge within*of reference edge 40e-9}

test phase_errors-5 {no divided edges fail} -body {
    measure::phase_errors {0 20e-9} {}
} -returnCodes error -match glob -result {*no divided edges}

# overlap
test overlap-1 {worst pair last} {
    list [measure::overlap_min {{100 200} {150 250} {240 400}}] [measure::overlap_worst {{100 200} {150 250} {240 400}}]
} {6.25 {6.25 1}}

test overlap-2 {worst pair first} {
    list [measure::overlap_min {{100 200} {190 290} {240 340}}] [measure::overlap_worst {{100 200} {190 290} {240 340}}]
} {10.0 {10.0 0}}

test overlap-3 {share of the wider band} {
    measure::overlap_min {{100 200} {150 350}}
} {25.0}

test overlap-4 {gap is negative} {
    measure::overlap_min {{100 200} {210 300}}
} {-10.0}

test overlap-5 {one band fails} -body {
    measure::overlap_min {{100 200}}
} -returnCodes error -match glob -result {*1 bands, need at least 2}

test overlap-6 {fmin above fmax fails} -body {
    measure::overlap_worst {{100 200} {300 250}}
} -returnCodes error -match glob -result {*band 1 has fmin 300.0 above fmax 250.0}

test overlap-7 {text frequency fails} -body {
    measure::overlap_min {{100 200} {150 high}}
} -returnCodes error -match glob -result {*band 1 fmax: "high" is not a finite number}

# average_power
test sample_at-1 {a point between samples is interpolated} -body {
    measure::sample_at {0 1 2 4} {0 10 30 70} 3
} -result 50

test sample_at-2 {the first and last samples are inside} -body {
    list [measure::sample_at {0 1 2 4} {0 10 30 70} 0] [measure::sample_at {0 1 2 4} {0 10 30 70} 4]
} -result {0 70}

test sample_at-3 {a time past the data fails} -body {
    measure::sample_at {0 1 2 4} {0 10 30 70} 4.5
} -returnCodes error -match glob -result {sample_at: time 4.5 is outside the data}

test sample_at-4 {a single sample cannot be interpolated} -body {
    measure::sample_at {1} {5} 1
} -returnCodes error -match glob -result {*outside the data}

test average_power-1 {-1 mA at 1.8 V is +1.8 mW} -body {
    measure::average_power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 1.8 0 2e-9
} -match within -result {1.8e-3 +- 1e-12}

test average_power-2 {current into the source is negative power} -body {
    measure::average_power {0 1e-9 2e-9} {1e-3 1e-3 1e-3} 1.8 0 2e-9
} -match within -result {-1.8e-3 +- 1e-12}

test average_power-3 {trapezoid mean over unequal steps} -body {
    measure::average_power {0 1 3} {0 -2e-3 -2e-3} 1.8 0 3
} -match within -result {3e-3 +- 1e-12}

test average_power-4 {window between samples} -body {
    measure::average_power {0 1 2} {0 -1e-3 -2e-3} 1.8 0.25 0.75
} -match within -result {0.9e-3 +- 1e-12}

test average_power-5 {window outside the data fails} -body {
    measure::average_power {0 1 2} {0 -1e-3 -2e-3} 1.8 0.5 3
} -returnCodes error -match glob -result {*time 3 is outside the data}

test average_power-6 {empty window fails} -body {
    measure::average_power {0 1 2} {0 -1e-3 -2e-3} 1.8 1 1
} -returnCodes error -match glob -result {*window*is empty}

test average_power-7 {a text current fails, even outside the window} -body {
    measure::average_power {0 1 2 3} {0 -1e-3 -1e-3 garbled} 1.8 0 2
} -returnCodes error -match glob -result {*current at 3: "garbled" is not a finite number}

test average_power-8 {unequal lengths fail} -body {
    measure::average_power {0 1 2} {0 -1e-3} 1.8 0 1
} -returnCodes error -match glob -result {*3 times against 2 currents}

# ngspice output
test ngspice-1 {reader matches ngspice wrdata} -body {
    set start [pwd]
    cd $scratch
    try {
        exec ngspice -b [file join $cases measure_rc.cir] > [file join $scratch measure_rc.log] 2>@1
    } finally {
        cd $start
    }
    set path [file join $scratch measure_rc.data]
    lassign [measure::read_columns $path 3] times input output
    list [catch {measure::read_columns $path 2}] \
        [within {100e6 +- 1e3} [measure::frequency $times $input 0.9 20e-9 100e-9]] \
        [within {100e6 +- 1e3} [measure::frequency $times $output 0.9 20e-9 100e-9]]
} -result {1 1 1}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
