package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
foreach library {measure spice tdc_decode loop} {
    source [file join $here .. benches lib $library.tcl]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# corner points of pulses rising at the given times, edges of 20 ps
proc pulses {rises width vdd} {
    set points {}
    foreach rise $rises {
        set fall [expr {$rise + $width}]
        lappend points [expr {$rise - 10e-12}] 0 [expr {$rise + 10e-12}] $vdd \
            [expr {$fall - 10e-12}] $vdd [expr {$fall + 10e-12}] 0
    }
    return $points
}

proc square {first period count vdd} {
    set rises {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend rises [expr {$first + $cycle * $period}]
    }
    return [pulses $rises [expr {$period / 2}] $vdd]
}

# lock as a level that rises and falls in turn at the given times
proc level {edges vdd} {
    set points [list 0 0]
    set high 0
    foreach edge $edges {
        lappend points [expr {$edge - 10e-12}] [expr {$high * $vdd}]
        set high [expr {!$high}]
        lappend points [expr {$edge + 10e-12}] [expr {$high * $vdd}]
    }
    return $points
}

proc value_at {points time} {
    set previous_time -1
    set previous_value 0
    foreach {point value} $points {
        if {$point >= $time} {
            if {$previous_time < 0} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($point - $previous_time)}]
        }
        set previous_time $point
        set previous_value $value
    }
    return $previous_value
}

proc point_times {points} {
    set times {}
    foreach {time value} $points {
        lappend times $time
    }
    return $times
}

# phase0 rising edges at phase_hz from 1 ns, each pair in moves shifting the first rise at
# or after its time
proc phase_rises {phase_hz count moves} {
    set rises {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend rises [expr {1e-9 + $cycle / double($phase_hz)}]
    }
    foreach {time shift} $moves {
        set index [lsearch -sorted -real -bisect $rises $time]
        if {[lindex $rises $index] < $time} {
            incr index
        }
        lset rises $index [expr {[lindex $rises $index] + $shift}]
    }
    return $rises
}

set compare_time [loop::edge_time $loop::natural_edge]
set end_time [expr {$compare_time + $loop::run_cycles * $loop::reference_period + 2e-9}]
set settled [concat {200e-12 150e-12 100e-12 50e-12} [lrepeat 37 5e-12]]
set early_lock [loop::edge_time [expr {$loop::natural_edge + 20}]]
set defaults [dict create errors $settled phase_hz 800e6 moves {} lock [list $early_lock] \
    analog {0 -5e-3} digital {0 -1e-3}]

# writes the files of a closed-loop run: divided edges at the given errors, phase0 with
# its moved edges, lock toggling at its times and the supply currents as {time current ...}
proc write_run {dir run} {
    set run [dict merge $::defaults $run]
    set vdd 1.8
    set period $loop::reference_period
    set count [expr {$loop::natural_edge + $loop::run_cycles + 1}]
    set errors [dict get $run errors]
    set ref {}
    set div {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set width [expr {($cycle < $loop::early_edges ? $loop::early_period : $period) / 2}]
        set index [expr {$cycle - $loop::natural_edge - 1}]
        set error [expr {$index >= 0 && $index < [llength $errors] ? [lindex $errors $index] : 0.0}]
        lappend ref {*}[pulses [list [loop::edge_time $cycle]] $width $vdd]
        lappend div {*}[pulses [list [expr {[loop::edge_time $cycle] + $error}]] $width $vdd]
    }
    set phase_hz [dict get $run phase_hz]
    set rises [phase_rises $phase_hz [expr {int(($count + 1) * $period * $phase_hz)}] [dict get $run moves]]
    set phase [pulses $rises [expr {0.5 / $phase_hz}] $vdd]
    set lock [level [dict get $run lock] $vdd]

    set times [lsort -real -unique [point_times [concat $ref $div $phase $lock]]]
    set channel [open $dir/loop_clocks.data w]
    puts $channel " time v(ref_clk) v(div_clk) v(phase0) v(lock) v(lost_lock) v(div_start)"
    foreach time $times {
        puts $channel [format " %.12e %.6f %.6f %.6f %.6f 0 0" $time [value_at $ref $time] \
            [value_at $div $time] [value_at $phase $time] [value_at $lock $time]]
    }
    close $channel

    set analog [dict get $run analog]
    set digital [dict get $run digital]
    set channel [open $dir/loop_supply.data w]
    puts $channel " time i(vdda) i(vddd)"
    foreach time [lsort -real -unique [concat [point_times $analog] [point_times $digital] [lindex $times end]]] {
        puts $channel [format " %.12e %.9e %.9e" $time [value_at $analog $time] [value_at $digital $time]]
    }
    close $channel
}

# the figures of a made-up run, as the bench prints them
proc evaluate {run} {
    global scratch compare_time end_time
    file delete -force $scratch/run
    file mkdir $scratch/run
    write_run $scratch/run $run
    set result [loop::evaluate [dict create vdd 1.8 run_dir $scratch/run] $compare_time $end_time 25e-12]
    return [dict create \
        locked [dict get $result locked] \
        error_ps [format %.1f [expr {[dict get $result worst_error] * 1e12}]] \
        power_mw [format %.2f [expr {[dict get $result power] * 1e3}]] \
        period_pp_ps [format %.1f [expr {[dict get $result period_pp] * 1e12}]] \
        lock_cycle [format %.2f [dict get $result lock_cycle]] \
        period_error_pct [format %.3f [expr {[dict get $result period_error] * 100}]]]
}

proc figures {run args} {
    set result [evaluate $run]
    return [lmap key $args {dict get $result $key}]
}

# whole runs
test locked-clean {settled error, lock held, right frequency} -body {
    figures {} locked error_ps power_mw period_pp_ps lock_cycle
} -result {1 5.0 10.80 0.0 20.00}

test late-error {an error of 40 ps late in the last ten cycles fails the 37.5 ps window} -body {
    figures [dict create errors [lreplace $settled 35 35 40e-12]] locked error_ps
} -result {0 40.0}

test early-error {the same error early counts the same} -body {
    figures [dict create errors [lreplace $settled 35 35 -40e-12]] locked error_ps
} -result {0 40.0}

test worst-first-or-last {the worst error is found first or last in the window} -body {
    list [figures [dict create errors [lreplace $settled 30 30 30e-12]] error_ps] \
        [figures [dict create errors [lreplace $settled 39 39 30e-12]] error_ps]
} -result {30.0 30.0}

test error-before-window {an error just before the last ten cycles is not counted} -body {
    figures [dict create errors [lreplace $settled 29 29 60e-12]] locked error_ps
} -result {1 5.0}

test lock-late {lock rising inside the last ten cycles is no lock} -body {
    figures [dict create lock [list [expr {$early_lock + 16 * $loop::reference_period}]]] locked
} -result 0

test lock-dropped {lock dropping for a nanosecond in the last ten cycles is no lock} -body {
    set drop [expr {$early_lock + 15 * $loop::reference_period}]
    figures [dict create lock [list $early_lock $drop [expr {$drop + 1e-9}]]] locked
} -result 0

# the count and error checks bound the mean period, so it is printed and decides nothing
test frequency-off {a period 0.2 percent long or short is printed, and lock rests on lock and error} -body {
    concat [figures [dict create phase_hz [expr {800e6 / 1.002}]] period_error_pct locked] \
        [figures [dict create phase_hz [expr {800e6 * 1.002}]] period_error_pct locked]
} -result {0.200 1 0.200 1}

# a 20 ps move in the first twenty cycles, a 4 ps move 15 cycles from the end and none in the last ten
set moved [list [expr {$compare_time + 10 * $loop::reference_period}] 20e-12 \
    [expr {$end_time - 15 * $loop::reference_period}] 4e-12]

test period-window {the deviation is read over the last twenty cycles only} -body {
    figures [dict create moves $moved] period_pp_ps locked
} -result {8.0 1}

test period-order {an edge moved early reads the same as one moved late} -body {
    figures [dict create moves [lreplace $moved end end -4e-12]] period_pp_ps
} -result 8.0

# supplies at 10 and 3 mA in the first twenty cycles, 6 and 1 mA up to the last ten, then 4 and 1 mA
proc steps {levels} {
    global end_time
    set points [list 0 [lindex $levels 0]]
    foreach cycles {20 10} level [lrange $levels 1 end] {
        set boundary [expr {$end_time - $cycles * $loop::reference_period}]
        lappend points [expr {$boundary - 0.5e-12}] [lindex $points end] [expr {$boundary + 0.5e-12}] $level
    }
    return $points
}

test power-window {power is the mean over the last twenty cycles of both supplies} -body {
    figures [dict create analog [steps {-10e-3 -6e-3 -4e-3}] digital [steps {-3e-3 -1e-3 -1e-3}]] power_mw
} -result 10.80

test power-supplies {each supply counts once} -body {
    list [figures [dict create analog {0 0} digital {0 -2e-3}] power_mw] \
        [figures [dict create analog {0 -2e-3} digital {0 0}] power_mw]
} -result {3.60 3.60}

test lock-cycle {lock cycle counts from the first comparison, after a glitch before it} -body {
    set rise [expr {$compare_time + 15.5 * $loop::reference_period}]
    figures [dict create lock [list 100e-9 110e-9 $rise]] lock_cycle
} -result 15.50

test lock-cycle-none {no rise of lock after the first comparison reads -1} -body {
    figures [dict create lock {100e-9 110e-9}] lock_cycle locked
} -result {-1.00 0}

test missing-supply {a run without its supply data fails} -body {
    write_run $scratch/run {}
    file delete $scratch/run/loop_supply.data
    loop::evaluate [dict create vdd 1.8 run_dir $scratch/run] $compare_time $end_time 25e-12
} -returnCodes error -match glob -result {read_columns: no file*loop_supply.data}

test garbled-clocks {a text field in the clocks fails} -body {
    write_run $scratch/run {}
    set text [spice::read_file $scratch/run/loop_clocks.data]
    set lines [split $text \n]
    lset lines 100 [regsub {\S+$} [lindex $lines 100] garbled]
    spice::write_file $scratch/run/loop_clocks.data [join $lines \n]
    loop::evaluate [dict create vdd 1.8 run_dir $scratch/run] $compare_time $end_time 25e-12
} -returnCodes error -match glob -result {*line 101: "garbled" is not a finite number}

# windows and figures, procedure by procedure
test last-cycles {ten and twenty cycles before the end} -body {
    lmap cycles {10 20} {
        lmap time [loop::last_cycles 1000e-9 $cycles] {format %.1f [expr {$time * 1e9}]}
    }
} -result {{800.0 1000.0} {600.0 1000.0}}

test tracked-edges {tracking starts half a period after the comparison and stops before the end} -body {
    loop::tracked_edges {285e-9 294e-9 296e-9 325e-9 345e-9 346e-9} 285e-9 345e-9
} -result {296e-9 325e-9}

test tracked-edges-none {no tracked edge fails} -body {
    loop::tracked_edges {285e-9 290e-9} 285e-9 345e-9
} -returnCodes error -match glob -result {tracked_edges: no reference edge*}

test tracked-edges-garbled {a text edge fails} -body {
    loop::tracked_edges {285e-9 garbled 325e-9} 285e-9 345e-9
} -returnCodes error -match glob -result {*"garbled" is not a finite number}

# lock rising at rise, sampled every nanosecond up to 1 us
proc lock_samples {rise high} {
    set times {}
    set values {}
    for {set ns 0} {$ns <= 1000} {incr ns} {
        lappend times [expr {$ns * 1e-9}]
        lappend values [expr {$ns * 1e-9 >= $rise ? $high : 0.0}]
    }
    return [list $times $values]
}

test lock-held {lock from before the last ten cycles at 1.5 V is held, 1.4 V is not} -body {
    lmap high {1.5 1.4} {
        loop::lock_held {*}[lock_samples 795e-9 $high] 1.8 1000e-9
    }
} -result {1 0}

test lock-held-late {lock rising 5 ns into the last ten cycles is not held} -body {
    loop::lock_held {*}[lock_samples 805e-9 1.8] 1.8 1000e-9
} -result 0

test lock-held-dip {one low sample inside the window is not held} -body {
    lassign [lock_samples 700e-9 1.8] times values
    loop::lock_held $times [lreplace $values 900 900 0.0] 1.8 1000e-9
} -result 0

test lock-held-garbled {unequal lengths, a text sample or an empty window fail} -body {
    lassign [lock_samples 700e-9 1.8] times values
    list [catch {loop::lock_held $times [lrange $values 1 end] 1.8 1000e-9} first] $first \
        [catch {loop::lock_held $times [lreplace $values 10 10 high] 1.8 1000e-9} second] $second \
        [catch {loop::lock_held {0 1e-9} {1.8 1.8} 1.8 1000e-9} third] $third
} -match glob -result {1 {*1001 times against 1000 values} 1 {*not a pair of numbers} 1 {*no sample*}}

set window_edges [lmap cycle {-1 0 1 2 3 4 5 6 7 8 9} {expr {805e-9 + $cycle * 20e-9}}]

test worst-error {the largest magnitude after the window start, in either order} -body {
    list [loop::worst_error $window_edges {90e-12 20e-12 0 0 0 0 0 0 0 0 -35e-12} 1000e-9] \
        [loop::worst_error $window_edges {90e-12 -35e-12 0 0 0 0 0 0 0 0 20e-12} 1000e-9] \
        [loop::worst_error $window_edges {0 35e-12 0 0 0 0 0 0 0 0 -20e-12} 1000e-9] \
        [loop::worst_error $window_edges {0 -20e-12 0 0 0 0 0 0 0 0 35e-12} 1000e-9]
} -result {3.5e-11 3.5e-11 3.5e-11 3.5e-11}

test worst-error-garbled {unequal lengths, a text error or no edge in the window fail} -body {
    list [catch {loop::worst_error $window_edges {0 0} 1000e-9} first] $first \
        [catch {loop::worst_error {805e-9 825e-9} {0 late} 1000e-9} second] $second \
        [catch {loop::worst_error {705e-9 725e-9} {0 0} 1000e-9} third] $third
} -match glob -result {1 {*11 edges against 2 errors} 1 {*"late" is not a finite number} 1 {*no edge after*}}

test settled-frequency {frequency over the last ten cycles and the period's error} -body {
    set rises [concat [phase_rises 700e6 560 {}] [lmap rise [phase_rises 800e6 200 {}] {expr {$rise + 800e-9}}]]
    set points [pulses $rises 0.6e-9 1.8]
    set values [lmap {time value} $points {set value}]
    lassign [loop::settled_frequency [point_times $points] $values 1.8 1000e-9] frequency error
    list [format %.4f [expr {$frequency / 1e6}]] [expr {$error < 1e-9}]
} -result {800.0000 1}

test settled-frequency-sign {a period long or short by 0.2 percent reads 2e-3} -body {
    lmap hz [list [expr {800e6 / 1.002}] [expr {800e6 * 1.002}]] {
        set points [pulses [phase_rises $hz 1200 {}] 0.6e-9 1.8]
        format %.2e [lindex [loop::settled_frequency [point_times $points] [lmap {time value} $points {set value}] 1.8 1000e-9] 1]
    }
} -result {2.00e-03 2.00e-03}

test is-locked {lock held and error within 1.5 steps} -body {
    list [loop::is_locked 1 37e-12 25e-12] [loop::is_locked 0 37e-12 25e-12] \
        [loop::is_locked 1 38e-12 25e-12] [loop::is_locked 1 20e-12 14e-12] [loop::is_locked 1 22e-12 14e-12]
} -result {1 0 0 1 0}

# sequencer states from the four state lines, 19 code lines beside them
proc state_columns {times states} {
    set columns [list $times]
    for {set line 0} {$line < 19} {incr line} {
        lappend columns [lmap time $times {expr {0.0}}]
    }
    foreach weight {1 2 4 8} {
        lappend columns [lmap state $states {expr {$state & $weight ? 1.8 : 0.0}}]
    }
    return $columns
}

test states-between {states in order inside the window only} -body {
    set columns [state_columns {0 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9} {0 3 6 6 3 6 7}]
    list [loop::states_between $columns 1.8 15e-9 55e-9] [loop::states_between $columns 1.8 0 70e-9] \
        [loop::states_between $columns 1.8 25e-9 35e-9]
} -result {{6 3 6} {0 3 6 3 6 7} 6}

test states-between-garbled {a missing state line, a text level or an empty window fail} -body {
    set columns [state_columns {0 10e-9} {6 6}]
    list [catch {loop::states_between [lrange $columns 0 22] 1.8 0 20e-9} first] $first \
        [catch {loop::states_between [lreplace $columns 22 22 {0 high}] 1.8 0 20e-9} second] $second \
        [catch {loop::states_between $columns 1.8 30e-9 40e-9} third] $third
} -match glob -result {1 {*23 columns*} 1 {*"high" is not a finite number} 1 {*no sample in*}}

test track-exits {leaving track counts, and so does not being in track at the start} -body {
    list [loop::track_exits {6}] [loop::track_exits {6 3 6}] [loop::track_exits {3 6}] \
        [loop::track_exits {6 3 6 7}] [loop::track_exits {6 7 6 3}]
} -result {0 1 1 2 2}

test ever-high {a rise inside the window counts, one outside it does not} -body {
    set times {0 10e-9 20e-9 30e-9}
    list [loop::ever_high $times {0 0 1.8 0} 1.8 15e-9 30e-9] [loop::ever_high $times {1.8 0 0 0} 1.8 5e-9 30e-9] \
        [loop::ever_high $times {0 0 0 1.0} 1.8 0 30e-9] [loop::ever_high $times {0 0 0 0.8} 1.8 0 30e-9]
} -result {1 0 1 0}

test ever-high-garbled {unequal lengths, a text value or an empty window fail} -body {
    list [catch {loop::ever_high {0 1e-9} {0} 1.8 0 1e-9} first] $first \
        [catch {loop::ever_high {0 1e-9} {0 on} 1.8 0 1e-9} second] $second \
        [catch {loop::ever_high {0 1e-9} {0 0} 1.8 2e-9 3e-9} third] $third
} -match glob -result {1 {*2 times against 1 values} 1 {*"on" is not a finite number} 1 {*no sample in*}}

test lock-cycle-first {the first rise after the comparison counts, in cycles} -body {
    set times {0 100e-9 101e-9 400e-9 401e-9 500e-9 501e-9 600e-9 601e-9 700e-9 701e-9}
    set values {0 0 1.8 1.8 0 0 1.8 1.8 0 0 1.8}
    format %.3f [loop::lock_cycle $times $values 1.8 285e-9]
} -result 10.775

test lock-cycle-garbled {unequal lengths fail} -body {
    loop::lock_cycle {0 1e-9 2e-9} {0 1.8} 1.8 0
} -returnCodes error -match glob -result {*3 times against 2 values}

set phase_edges [phase_rises 800e6 799 {}]

test period-deviation {one edge 4 ps late in the last twenty cycles reads 8 ps, early or late} -body {
    lmap shift {4e-12 -4e-12} {
        format %.2f [expr {[loop::period_deviation [phase_rises 800e6 799 [list 700e-9 $shift]] 1000e-9] * 1e12}]
    }
} -result {8.00 8.00}

test period-deviation-window {moves before the window or in the first twenty of forty cycles are not read} -body {
    set edges [phase_rises 800e6 799 {250e-9 20e-12 590e-9 10e-12}]
    format %.2f [expr {[loop::period_deviation $edges 1000e-9] * 1e12}]
} -result 0.00

test period-deviation-garbled {a text edge fails} -body {
    loop::period_deviation [lreplace $phase_edges 5 5 garbled] 1000e-9
} -returnCodes error -match glob -result {*"garbled" is not a finite number}

test supply-power {the two supplies' mean power over the last twenty cycles} -body {
    set times {0 599.999e-9 600.001e-9 1000e-9}
    format %.3f [expr {1e3 * [loop::supply_power $times {-9e-3 -9e-3 -2e-3 -2e-3} {-1e-3 -1e-3 -3e-3 -3e-3} 1.8 1000e-9]}]
} -result 9.000

test supply-power-garbled {unequal lengths or a text current fail} -body {
    list [catch {loop::supply_power {0 1e-6} {0} {0 0} 1.8 1000e-9} first] $first \
        [catch {loop::supply_power {0 1e-6} {0 0} {0 x} 1.8 1000e-9} second] $second
} -match glob -result {1 {*2 times against 1 currents} 1 {*"x" is not a finite number}}

test edge-time {early edges at their own spacing, then the reference period} -setup {
    set saved $loop::early_period
    set loop::early_period 5e-9
} -body {
    list [format %.1f [expr {[loop::edge_time 0] * 1e9}]] [format %.1f [expr {[loop::edge_time 9] * 1e9}]] \
        [format %.1f [expr {[loop::edge_time 12] * 1e9}]]
} -cleanup {
    set loop::early_period $saved
} -result {5.0 50.0 110.0}

test edge-time-uniform {at the reference spacing every edge is 20 ns on} -setup {
    set saved $loop::early_period
    set loop::early_period 20e-9
} -body {
    format %.1f [expr {[loop::edge_time 12] * 1e9}]
} -cleanup {
    set loop::early_period $saved
} -result 245.0

test logic-path-lowercase {the logic's path reaches the deck as written} -body {
    set logic [dict create inputs "ref_clk div_clk" outputs "lock" vvp /tmp/run/loop_harness plusargs {band 23}]
    regexp {sim_args=\["/tmp/run/loop_harness" "\+band=23"\]} [loop::logic_bridges $logic 1.8]
} -result 1

test logic-path-capitals {a path with capitals, which ngspice would lowercase, fails} -body {
    set logic [dict create inputs "ref_clk" outputs "lock" vvp /tmp/Run/loop_harness plusargs {}]
    loop::logic_bridges $logic 1.8
} -returnCodes error -match glob -result {*capitals*}

test gain-register {K = 0.15 codes a cycle a fine LSB gives G = 8 / K in Q5.3} -body {
    loop::gain_register 1.875e-4 25e-12
} -match glob -result {0.15* 53}

test gain-register-step {a doubled step halves K and doubles G} -body {
    lindex [loop::gain_register 1.875e-4 50e-12] 1
} -result 107

test gain-register-range {a gain beyond eight bits is refused} -body {
    loop::gain_register 1e-6 25e-12
} -returnCodes error -match glob -result {*out of range*}

test missing-run {a run folder without data fails} -body {
    file mkdir $scratch/empty
    loop::evaluate [dict create vdd 1.8 run_dir $scratch/empty] 0 1e-6 25e-12
} -returnCodes error -match glob -result {read_columns: no file*}

# fit top
test fit_top-1 {the ring, buffers and divider stay, the reference path and detector go} -body {
    set top [loop::fit_top [file join $here ..]]
    list [regexp -line {^xring } $top] [regexp -line {^xdiv } $top] [regexp -line {^xphase5 } $top] \
        [regexp -line {^xtdc } $top] [regexp -line {^xpfd } $top] [regexp -line {^xref } $top] \
        [regexp -line {^\+ tdc_sign} $top] [regexp -line {^\+ vf0 vf4} $top]
} -result {1 1 1 0 0 0 0 1}

test fit_top-2 {a top without the ring fails} -setup {
    file mkdir [file join $scratch analog]
    spice::write_file [file join $scratch analog euclase_pll.sp] \
        ".subckt euclase_pll a vss\nxtdc a vss tdc\n.ends euclase_pll\n"
} -body {
    loop::fit_top $scratch
} -returnCodes error -match glob -result {*no xring*}

file delete -force $scratch
test fraction-1 {a code and a quarter gives the fraction byte 64} -body {
    loop::fine_fraction 126.25
} -result {126 64}

test fraction-2 {a fraction that rounds to a whole byte carries into the code} -body {
    loop::fine_fraction 126.999
} -result {127 0}

test fraction-3 {the top code itself has no fraction} -body {
    loop::fine_fraction 255.0
} -result {255 0}

test fraction-4 {a code below zero fails} -body {
    loop::fine_fraction -0.5
} -returnCodes error -match glob -result {*outside 0 to 255*}

test fraction-5 {a garbled code fails} -body {
    loop::fine_fraction 12x
} -returnCodes error -match glob -result {*outside 0 to 255*}

test closer-1 {the band whose mid code lies nearer the target is chosen, below} -body {
    loop::closer_band {22 830e6 23 799e6} 22 800e6
} -result 23

test closer-2 {the band whose mid code lies nearer the target is chosen, above} -body {
    loop::closer_band {22 801e6 23 770e6} 22 800e6
} -result 22

test closer-3 {without a measured neighbour the search's band stands} -body {
    loop::closer_band {63 801e6} 63 800e6
} -result 63

test closer-4 {bands that do not bracket the target fail} -body {
    loop::closer_band {22 790e6 23 770e6} 22 800e6
} -returnCodes error -match glob -result {*do not bracket*}

# divided counts
proc edge_train {first period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$first + $index * $period}]
    }
    return $edges
}

# divided edges 0.4 ns after every given count of phase0 edges
proc divided_after {phase counts} {
    set edges {}
    set index 0
    foreach count $counts {
        incr index $count
        lappend edges [expr {[lindex $phase $index] + 0.4e-9}]
    }
    return $edges
}

test counts-exact {sixteen phase0 edges in every divided cycle} -body {
    set phase [edge_train 1e-9 1.25e-9 400]
    set counts [loop::divided_counts $phase [divided_after $phase [lrepeat 22 16]] 0 500e-9]
    list [llength $counts] [lsort -unique $counts] [loop::count_errors $counts 16 20]
} -result {21 16 0}

test counts-seventeen-fifteen {a divider counting 17 then 15 keeps the mean period and misses every cycle} -body {
    set phase [edge_train 1e-9 1.25e-9 400]
    set counts [loop::divided_counts $phase [divided_after $phase [concat {*}[lrepeat 11 {17 15}]]] 0 500e-9]
    list [lrange $counts 0 3] [loop::count_errors $counts 16 20]
} -result {{15 17 15 17} 21}

test counts-one-wrong {one cycle of 17 among sixteens is one error} -body {
    set phase [edge_train 1e-9 1.25e-9 400]
    set counts [loop::divided_counts $phase [divided_after $phase [concat [lrepeat 10 16] 17 [lrepeat 11 16]]] 0 500e-9]
    loop::count_errors $counts 16 20
} -result 1

test counts-window {cycles outside the window are not counted} -body {
    set phase [edge_train 1e-9 1.25e-9 400]
    llength [loop::divided_counts $phase [divided_after $phase [lrepeat 22 16]] 100e-9 300e-9]
} -result 9

test counts-too-few {fewer divided cycles than the run's fail} -body {
    loop::count_errors [lrepeat 19 16] 16 20
} -returnCodes error -match glob -result {*19 divided cycles, need 20}

test counts-garbled {a text edge, a text count or no divided edge fail} -body {
    list [catch {loop::divided_counts {1e-9 x} {0 1 2} 0 10} first] $first \
        [catch {loop::count_errors [concat [lrepeat 19 16] 16.5] 16 20} second] $second \
        [catch {loop::divided_counts {1e-9} {} 0 10} third] $third
} -match glob -result {1 {*"x" is not a finite number} 1 {*"16.5" is not a whole number} 1 {*0 divided edges*}}

# fine code lines: the code before 140.5 ns, after 140.5 ns and after 160.5 ns
proc code_columns {codes} {
    set times {0 140.4e-9 140.6e-9 160.4e-9 160.6e-9 200e-9}
    set columns [list $times]
    set held [list [lindex $codes 0] [lindex $codes 0] [lindex $codes 1] [lindex $codes 1] [lindex $codes 2] [lindex $codes 2]]
    for {set unit 0} {$unit < 15} {incr unit} {
        lappend columns [lmap code $held {expr {($code >> 4) > $unit ? 1.8 : 0.0}}]
    }
    foreach bit {0 1 2 3} {
        lappend columns [lmap code $held {expr {($code >> $bit) & 1 ? 1.8 : 0.0}}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend columns [lrepeat 6 0.0]
    }
    return $columns
}

set code_edges {100e-9 118e-9 138e-9 158e-9 178e-9}

test fine-code-levels {thermometer units and binary bits read as one code} -body {
    set columns [code_columns {167 5 240}]
    list [loop::fine_code_at $columns 1.8 50e-9] [loop::fine_code_at $columns 1.8 150e-9] [loop::fine_code_at $columns 1.8 170e-9]
} -result {167 5 240}

test correction-late {a late first edge raising the code is right} -body {
    set moves [loop::correction_moves [code_columns {100 106 108}] 1.8 101e-9 $code_edges {200e-12}]
    list $moves [loop::correction_right $moves 200e-12]
} -result {{6 8} 1}

test correction-inverted {an inverted correction of a late edge is wrong} -body {
    set moves [loop::correction_moves [code_columns {100 94 92}] 1.8 101e-9 $code_edges {200e-12}]
    list $moves [loop::correction_right $moves 200e-12]
} -result {{-6 -8} 0}

test correction-early {an early first edge lowering the code is right, raising it is wrong} -body {
    list [loop::correction_right {-6 -8} -200e-12] [loop::correction_right {6 8} -200e-12]
} -result {1 0}

test correction-second-word {a second word that undoes the first is wrong, in both orders} -body {
    list [loop::correction_right {6 0} 200e-12] [loop::correction_right {0 6} 200e-12]
} -result {0 0}

test correction-garbled {a zero first error, too few edges or a text move fail} -body {
    list [catch {loop::correction_moves [code_columns {100 106 108}] 1.8 101e-9 $code_edges {0}} first] $first \
        [catch {loop::correction_moves [code_columns {100 106 108}] 1.8 101e-9 {100e-9 117.5e-9 138e-9} {200e-12}} second] $second \
        [catch {loop::correction_right {6 x} 200e-12} third] $third
} -match glob -result {1 {*first error is zero*} 1 {*need four tracked edges*} 1 {*"x" is not a finite number}}

# integrator log
file mkdir $scratch
test integrator-read {ps times and 18 fraction bits read as seconds and codes} -body {
    set path $scratch/integrator.txt
    spice::write_file $path "120000 43843584 167\n140000 44040192 168\n"
    lmap value [loop::read_integrator $path] {format %.6g $value}
} -result {1.2e-07 167.25 167 1.4e-07 168 168}

test integrator-missing {a missing or garbled log fails} -body {
    spice::write_file $scratch/integrator_bad.txt "120000 43843174.5 167\n"
    list [catch {loop::read_integrator $scratch/none.txt} first] $first \
        [catch {loop::read_integrator $scratch/integrator_bad.txt} second] $second
} -match glob -result {1 {*no file*} 1 {*line 1 is not three whole numbers*}}

test cycles-log {each tracked edge gets its error and integrator} -body {
    loop::write_cycles $scratch/cycles.txt {120e-9 167.25 167 140e-9 168.0 168} {120.2e-9 139.8e-9} {200e-12 150e-12} 100e-9
    spice::read_file $scratch/cycles.txt
} -result "# cycle error_ps integrator fine\n1.01 200.00 167.2500 167\n1.99 150.00 168.0000 168\n"

test cycles-log-gap {a tracked edge without an integrator sample fails} -body {
    loop::write_cycles $scratch/cycles.txt {120e-9 167.25 167} {120.1e-9 160e-9} {200e-12 150e-12} 100e-9
} -returnCodes error -match glob -result {*no integrator sample*}

# fit helpers
test fine-curve {the second-order term of a known parabola, points in either order} -body {
    proc parabola {code} {expr {800e6 + 2e5 * ($code - 128) + 150.0 * ($code - 128) ** 2}}
    list [format %.1f [loop::fine_curve [list 96 [parabola 96] 160 [parabola 160] 190 [parabola 190]]]] \
        [format %.1f [loop::fine_curve [list 96 [parabola 96] 160 [parabola 160] 60 [parabola 60]]]]
} -result {150.0 150.0}

test fine-curve-near {a code beside a secant end says nothing of the bend} -body {
    loop::fine_curve {96 790e6 160 802e6 100 791e6}
} -result 0.0

test fine-curve-garbled {a missing pair or a text value fails} -body {
    list [catch {loop::fine_curve {96 1 160 2}} first] [catch {loop::fine_curve {96 1 160 x 130 2}} second]
} -result {1 1}

test divider-delay {the divided edge's delay after the phase0 edge before it} -body {
    set phase [edge_train 1e-9 1.25e-9 100]
    set divided [list [expr {[lindex $phase 32] + 0.4e-9}] [expr {[lindex $phase 48] + 0.4e-9}]]
    format %.3f [expr {1e9 * [loop::divider_delay $phase $divided 0 1e-6]}]
} -result 0.400

test divider-delay-none {no divided edge in the window fails} -body {
    loop::divider_delay {1e-9 2e-9} {5e-9} 10e-9 20e-9
} -returnCodes error -match glob -result {*no divided edge*}

test form-two-run {the two-run form writes lock_count and so meets one edge later} -setup {
    loop::use_form two_run
} -body {
    list $loop::natural_edge $loop::early_edges $loop::run_cycles \
        [loop::presets {band 14 fine 167 fraction 61} 45]
} -cleanup {
    loop::use_form one_run
} -result {13 10 24 {band 14 fine 167 fraction 61 gain 45 lock_count 4 ndiv 16 ctrl 157}}

test lock-margin {the margin runs from lock's rise to the judged cycles: 24 - 10 - 12.5} -setup {
    loop::use_form two_run
} -body {
    list [loop::lock_margin 12.5] [loop::lock_margin 13.5] [loop::lock_margin 14.25]
} -cleanup {
    loop::use_form one_run
} -result {1.5 0.5 -0.25}

test lock-margin-none {no lock gives a negative margin} -setup {
    loop::use_form two_run
} -body {
    loop::lock_margin -1
} -cleanup {
    loop::use_form one_run
} -result -1.0

test lock-margin-garbled {a garbled lock cycle fails} -body {
    loop::lock_margin twelve
} -returnCodes error -match glob -result {*lock_margin*}

test form-unknown {an unknown form fails} -body {
    loop::use_form three_run
} -returnCodes error -match glob -result {*neither one_run nor two_run*}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the transistor run's start with the preset's codes held
test handover-time {the harness's handover line in seconds} -body {
    set path [write_text handover.log "Circuit: euclase\nloop_harness: logic holds the presets from 37704 ps\nNo. of Data Rows : 5\n"]
    format %.3f [expr {[loop::handover_time $path] * 1e9}]
} -result 37.704

test handover-time-bad {no handover, two of them, a garbled time or a missing log fail} -body {
    set none [write_text handover0.log "Circuit: euclase\n"]
    set two [write_text handover2.log "loop_harness: logic holds the presets from 20000 ps\nloop_harness: logic holds the presets from 30000 ps\n"]
    set garbled [write_text handover3.log "loop_harness: logic holds the presets from 2e4 ps\n"]
    list [catch {loop::handover_time $none} first] $first [catch {loop::handover_time $two} second] $second \
        [catch {loop::handover_time $garbled} third] $third [catch {loop::handover_time $::scratch/none.log}]
} -match glob -result {1 {*0 handovers*} 1 {*2 handovers*} 1 {*"2e4" ps*not a time} 1}

test band-at {six lines, least significant first, read at a time} -body {
    set columns [list {0 1e-9 2e-9} {1.8 1.8 0} {1.8 1.8 0} {0 0 1.8} {0 0 0} {1.8 1.8 0} {0 0 1.8}]
    list [loop::band_at $columns 1.8 0.5e-9] [loop::band_at $columns 1.8 2e-9]
} -result {19 36}

test band-at-columns {a band file without six lines fails} -body {
    loop::band_at [list {0 1e-9} {0 0} {0 0}] 1.8 0.5e-9
} -returnCodes error -match glob -result {*3 columns*}

test integrator-at {the sample within 1 ns of the edge} -body {
    loop::integrator_at {50e-9 134.5 134 70.6e-9 134.84 134 90.6e-9 135.1 135} 70e-9
} -result {134.84 134}

test integrator-at-none {no sample near the edge fails} -body {
    loop::integrator_at {50e-9 134.5 134} 70e-9
} -returnCodes error -match glob -result {*no integrator sample*}

test driven-fine {the fraction byte rounds the preset half up, and the code stops at 255} -body {
    list [loop::driven_fine 134 216] [loop::driven_fine 167 61] [loop::driven_fine 134 128] [loop::driven_fine 134 127] \
        [loop::driven_fine 255 200]
} -result {135 167 135 134 255}

test driven-fine-bad {a code or fraction outside a byte fails} -body {
    list [catch {loop::driven_fine 256 0}] [catch {loop::driven_fine 134 -1}] [catch {loop::driven_fine 134 x}]
} -result {1 1 1}

test held-schedule {the held run stays in reset 20 ns, takes edges 0 to 12 at 2.5 ns, then 20 ns} -setup {
    loop::use_form two_run
} -body {
    set schedule [loop::held_schedule]
    lmap edge {0 11 12 13 14} {format %.1f [expr {[loop::edge_time $edge $schedule] * 1e9}]}
} -cleanup {
    loop::use_form one_run
} -result {20.0 47.5 50.0 70.0 90.0}

test schedule-own {without a schedule the bench's own: the two-run form's comparison at 115 ns} -setup {
    loop::use_form two_run
} -body {
    format %.1f [expr {[loop::edge_time 13] * 1e9}]
} -cleanup {
    loop::use_form one_run
} -result 115.0

test schedule-unknown {an unknown schedule setting fails} -body {
    loop::schedule {first_edge 1e-9 early_perod 2e-9}
} -returnCodes error -match glob -result {*no setting "early_perod"}

test check-restart-held {div_start's fall on its own early edge passes and one edge early fails} -setup {
    loop::use_form two_run
} -body {
    set schedule [loop::held_schedule]
    set good [write_text restart1.log "tref = 7.01e-08\ntdiv = 6.99e-08\ntstart = 5.01e-08\n"]
    set early [write_text restart2.log "tref = 7.01e-08\ntdiv = 6.99e-08\ntstart = 4.76e-08\n"]
    list [format %.1f [expr {[loop::check_restart {} $good $schedule] * 1e12}]] \
        [catch {loop::check_restart {} $early $schedule} message] $message
} -cleanup {
    loop::use_form one_run
} -match glob -result {-200.0 1 {div_start fell at 4.76e-08 s*}}

test closed-deck-held {a held deck takes the held edges, saves the band lines and still starts with uic} -setup {
    loop::use_form two_run
} -body {
    set logic [dict create inputs "ref_clk" outputs "lock" vvp /tmp/run/loop_harness plusargs {}]
    set corner [dict create vdd 1.8 run_dir /tmp/run max_step 6.25p]
    lassign [loop::closed_deck $corner {} "xpll top" xpll. $logic [dict create schedule [loop::held_schedule]]] \
        deck compare_time end_time
    list [format %.1f [expr {$compare_time * 1e9}]] [format %.1f [expr {$end_time * 1e9}]] \
        [regexp -line {^tran .* uic$} $deck] [regexp {wrdata /tmp/run/loop_band.data v\(band0\)} $deck] \
        [regexp {pwl\(0 0 1\.985e-8 0 2\.015\d*e-8 1\.8 } $deck]
} -cleanup {
    loop::use_form one_run
} -result {70.0 552.0 1 1 1}

# a ring whose frequency settles from a start offset with a 10 ns time constant
proc settling_ring {f_final offset tau stop vdd} {
    set rises {}
    set time 1e-9
    while {$time < $stop} {
        lappend rises $time
        set time [expr {$time + 1.0 / ($f_final * (1 + $offset * exp(-$time / $tau)))}]
    }
    set points [pulses $rises 0.5e-9 $vdd]
    return [list [lmap {t v} $points {set t}] [lmap {t v} $points {set v}]]
}

test settle-drift-known {a steady 800 MHz ring drifts by nothing, a falling one by its change over a period} -body {
    lassign [settling_ring 800e6 0 10e-9 80e-9 1.8] times values
    set steady [loop::settle_drift $times $values 1.8 70e-9 8e-9]
    # 1 % at 0 ns, falling with 10 ns: the windows' middles at 58 and 66 ns lie 0.0030 % and
    # 0.0014 % above 800 MHz, so their difference moves the phase about 0.33 ps in 20 ns
    lassign [settling_ring 800e6 0.01 10e-9 80e-9 1.8] times values
    set falling [loop::settle_drift $times $values 1.8 70e-9 8e-9]
    list [format %.3f [expr {[dict get $steady later] / 1e6}]] [format %.3f [expr {[dict get $steady drift] * 1e12}]] \
        [expr {[dict get $falling earlier] > [dict get $falling later]}] \
        [format %.2f [expr {[dict get $falling drift] * 1e12}]]
} -result {800.000 0.000 1 0.33}

test settle-drift-sign {a rising ring drifts by as much as a falling one} -body {
    lassign [settling_ring 800e6 0.01 10e-9 80e-9 1.8] times values
    set falling [dict get [loop::settle_drift $times $values 1.8 70e-9 8e-9] drift]
    lassign [settling_ring 800e6 -0.01 10e-9 80e-9 1.8] times values
    set rising [loop::settle_drift $times $values 1.8 70e-9 8e-9]
    list [expr {[dict get $rising earlier] < [dict get $rising later]}] \
        [expr {abs([dict get $rising drift] / $falling - 1) < 0.05}]
} -result {1 1}

test settle-drift-garbled {too few edges in a window or a text sample fail} -body {
    lassign [settling_ring 800e6 0 10e-9 80e-9 1.8] times values
    list [catch {loop::settle_drift $times $values 1.8 70e-9 1e-9}] \
        [catch {loop::settle_drift [lreplace $times 100 100 x] $values 1.8 70e-9 8e-9}]
} -result {1 1}

test held-start-settled {a start at the preset's codes with a drift under a tenth of a step passes} -body {
    loop::check_held_start {band 19 fine 135 earlier 800.01e6 later 800.0e6 drift 0.25e-12} 37.7e-9 50e-9 19 135 25e-12
} -result {}

test held-start-bad {a late handover, other codes or a ring still settling fail} -body {
    set start {band 19 fine 135 earlier 800.01e6 later 800.0e6 drift 0.25e-12}
    list [catch {loop::check_held_start $start 50.5e-9 50e-9 19 135 25e-12} first] $first \
        [catch {loop::check_held_start $start 37.7e-9 50e-9 19 134 25e-12} second] $second \
        [catch {loop::check_held_start [dict replace $start drift 2.6e-12] 37.7e-9 50e-9 19 135 25e-12} third] $third \
        [catch {loop::check_held_start [dict replace $start drift 2.4e-12] 37.7e-9 50e-9 19 135 25e-12}]
} -match glob -result {1 {*after div_start's fall*} 1 {*band 19 and fine code 135*holds band 19 and fine code 134} 1 {*still settling*2.60 ps*2.50 ps} 0}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
