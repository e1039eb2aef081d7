package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
foreach library {measure spice tdc_decode loop} {
    source [file join $here .. benches lib $library.tcl]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# a square wave as corner points, edges of 20 ps
proc square {first period count vdd} {
    set points {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set rise [expr {$first + $cycle * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend points [expr {$rise - 10e-12}] 0 [expr {$rise + 10e-12}] $vdd \
            [expr {$fall - 10e-12}] $vdd [expr {$fall + 10e-12}] 0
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

# writes the files of a closed-loop run: divided edges at the given errors, phase0 at phase_hz,
# lock rising at lock_time, 5 mA from vdda and 1 mA from vddd
proc write_run {dir errors phase_hz lock_time {lock_drop {}}} {
    set vdd 1.8
    set period $loop::reference_period
    set compare [loop::edge_time $loop::natural_edge]
    set count [expr {$loop::natural_edge + 1 + $loop::run_cycles + 1}]
    set ref {}
    set div {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set width [expr {$cycle < $loop::early_edges ? $loop::early_period : $period}]
        set index [expr {$cycle - $loop::natural_edge - 1}]
        set error [expr {$index >= 0 && $index < [llength $errors] ? [lindex $errors $index] : 0.0}]
        lappend ref {*}[square [loop::edge_time $cycle] $width 1 $vdd]
        lappend div {*}[square [expr {[loop::edge_time $cycle] + $error}] $width 1 $vdd]
    }
    set phase [square 1e-9 [expr {1.0 / $phase_hz}] [expr {int(($count + 1) * $period * $phase_hz)}] $vdd]

    set times {}
    foreach {time value} [concat $ref $div $phase] {
        lappend times $time
    }
    set times [lsort -real -unique $times]
    set channel [open $dir/loop_clocks.data w]
    puts $channel " time v(ref_clk) v(div_clk) v(phase0) v(lock) v(lost_lock) v(div_start)"
    foreach time $times {
        set lock [expr {$time >= $lock_time && ($lock_drop eq {} || $time < $lock_drop || $time > $lock_drop + 1e-9) ? $vdd : 0}]
        puts $channel [format " %.12e %.6f %.6f %.6f %.3f 0 0" $time [value_at $ref $time] [value_at $div $time] [value_at $phase $time] $lock]
    }
    close $channel
    set channel [open $dir/loop_supply.data w]
    puts $channel " time i(vdda) i(vddd)"
    foreach time [list 0 [lindex $times end]] {
        puts $channel " $time -5e-3 -1e-3"
    }
    close $channel
    return [list $compare [expr {$compare + ($loop::run_cycles + 1) * $period + 2e-9}]]
}

proc evaluate {errors phase_hz lock_time {lock_drop {}}} {
    global scratch
    file mkdir $scratch/run
    lassign [write_run $scratch/run $errors $phase_hz $lock_time $lock_drop] compare end
    set result [loop::evaluate [dict create vdd 1.8 run_dir $scratch/run] $compare $end 25e-12]
    return [list [dict get $result locked] [format %.1f [expr {[dict get $result worst_error] * 1e12}]] \
        [format %.2f [expr {[dict get $result power] * 1e3}]]]
}

set settled [concat {200e-12 150e-12 100e-12 50e-12} [lrepeat 37 5e-12]]
set early_lock [loop::edge_time [expr {$loop::natural_edge + 20}]]

test locked-clean {settled error, lock held, right frequency} -body {
    evaluate $settled 800e6 $early_lock
} -result {1 5.0 10.80}

test late-error {an error of 40 ps late in the last ten cycles fails the 37.5 ps window} -body {
    evaluate [lreplace $settled 35 35 40e-12] 800e6 $early_lock
} -result {0 40.0 10.80}

test early-error {the same error early counts the same} -body {
    evaluate [lreplace $settled 35 35 -40e-12] 800e6 $early_lock
} -result {0 40.0 10.80}

test worst-first-or-last {the worst error is found first or last in the window} -body {
    list [lindex [evaluate [lreplace $settled 31 31 30e-12] 800e6 $early_lock] 1] \
        [lindex [evaluate [lreplace $settled 40 40 30e-12] 800e6 $early_lock] 1]
} -result {30.0 30.0}

test lock-late {lock rising inside the last ten cycles is no lock} -body {
    lindex [evaluate $settled 800e6 [expr {$early_lock + 16 * $loop::reference_period}]] 0
} -result 0

test lock-dropped {lock dropping for a nanosecond in the last ten cycles is no lock} -body {
    lindex [evaluate $settled 800e6 $early_lock [expr {$early_lock + 15 * $loop::reference_period}]] 0
} -result 0

test frequency-off {a period 0.2 percent long is no lock} -body {
    lindex [evaluate $settled [expr {800e6 / 1.002}] $early_lock] 0
} -result 0

test high-throughout-empty {no sample in the window fails} -body {
    loop::high_throughout {0 1e-9} {1.8 1.8} 0.9 5e-9 6e-9
} -returnCodes error -match glob -result {high_throughout: no sample*}

test edge-time {early edges at their own spacing, then the reference period} -setup {
    set saved $loop::early_period
    set loop::early_period 5e-9
} -body {
    list [format %.1f [expr {[loop::edge_time 0] * 1e9}]] [format %.1f [expr {[loop::edge_time 11] * 1e9}]] \
        [format %.1f [expr {[loop::edge_time 14] * 1e9}]]
} -cleanup {
    set loop::early_period $saved
} -result {5.0 60.0 120.0}

test edge-time-uniform {at the reference spacing every edge is 20 ns on} -setup {
    set saved $loop::early_period
    set loop::early_period 20e-9
} -body {
    format %.1f [expr {[loop::edge_time 14] * 1e9}]
} -cleanup {
    set loop::early_period $saved
} -result 285.0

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

file delete -force $scratch
# fit top
test fit_top-1 {the ring, buffers and divider stay, the reference path and detector go} -body {
    set top [loop::fit_top [file join $here ..]]
    list [regexp -line {^xring } $top] [regexp -line {^xdiv } $top] [regexp -line {^xphase5 } $top] \
        [regexp -line {^xtdc } $top] [regexp -line {^xpfd } $top] [regexp -line {^xref } $top] \
        [regexp -line {^\+ tdc_sign} $top] [regexp -line {^\+ vf0 vf1} $top]
} -result {1 1 1 0 0 0 0 1}

test fit_top-2 {a top without the ring fails} -setup {
    file mkdir [file join $scratch analog]
    spice::write_file [file join $scratch analog euclase_pll.sp] \
        ".subckt euclase_pll a vss\nxtdc a vss tdc\n.ends euclase_pll\n"
} -body {
    loop::fit_top $scratch
} -returnCodes error -match glob -result {*no xring*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
