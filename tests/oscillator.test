package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
foreach library {measure spice} {
    source [file join $here .. benches lib $library.tcl]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] oscillator-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# model build
set osdi [file join $scratch oscillator.osdi]
if {[catch {exec openvaf [file join $here .. model oscillator.va] -o $osdi 2>@1} message]
        || ![file isfile $osdi]} {
    puts stderr "openvaf failed: $message"
    exit 1
}

proc write_init {dir osdi} {
    file mkdir $dir
    spice::write_file [file join $dir .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nosdi $osdi\n"
}
write_init [file join $scratch init] $osdi
set env(SPICE_USERINIT_DIR) [file join $scratch init]

set vdd 1.8
set f_ref 50e6
set period [expr {1 / $f_ref}]
set ratio 16

# div_start held high from 43 to 60 ns, falling over 50 ps
set hold_from 43e-9
set release 60e-9
set release_mid [expr {$release + 25e-12}]
set restart_phase 0.02

# port nodes at a band and fine code, the fine code as 16 * thermometer + binary
proc port_nodes {band code} {
    set nodes {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend nodes [expr {($band >> $bit) & 1 ? "high" : "0"}]
    }
    set thermometer [expr {$code / 16}]
    for {set unit 0} {$unit < 15} {incr unit} {
        lappend nodes [expr {$unit < $thermometer ? "high" : "0"}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend nodes [expr {(($code % 16) >> $bit) & 1 ? "high" : "0"}]
    }
    lappend nodes div_start div_clk
    return $nodes
}

# div_start as pairs of rise and fall times, 50 ps edges
proc start_source {pulses} {
    if {[llength $pulses] == 0} {
        return "vstart div_start 0 0"
    }
    set points {0 0}
    foreach {rise fall} $pulses {
        lappend points $rise 0 [expr {$rise + 50e-12}] $::vdd $fall $::vdd [expr {$fall + 50e-12}] 0
    }
    return "vstart div_start 0 pwl([join $points " "])"
}

# runs one deck and returns {times values} of div_clk
proc run_oscillator {name band code stop {parameters {}} {pulses {}} {start uic}} {
    set data [file join $::scratch $name.data]
    set deck [file join $::scratch $name.cir]
    set log [file join $::scratch $name.log]
    spice::write_file $deck [join [list \
        "settling oscillator, $name" \
        "vhigh high 0 $::vdd" \
        [start_source $pulses] \
        "Nosc [port_nodes $band $code] settling" \
        ".model settling settling_oscillator $parameters" \
        ".tran 1n $stop $start" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata $data v(div_clk)" \
        ".endc" \
        ".end" \
        ""] "\n"]
    file delete $data
    spice::run $deck $log

    # ngspice only warns on a misspelled parameter name
    if {[regexp -line {^.*unrecognized parameter.*$} [spice::read_file $log] line]} {
        error "ngspice run $deck failed: $line (see $log)"
    }
    return [measure::read_columns $data 2]
}

proc rises {name band code stop {parameters {}} {pulses {}} {start uic}} {
    lassign [run_oscillator $name $band $code $stop $parameters $pulses $start] times values
    return [measure::crossings $times $values [expr {$::vdd / 2}] rise]
}

proc rises_after {edges time} {
    set later {}
    foreach edge $edges {
        if {$edge > $time} {
            lappend later $edge
        }
    }
    return $later
}

# edges of a ring at frequency, restarted at release: the first one (1 - restart_phase)
# divided periods later
proc restarted_rises {count frequency {release {}}} {
    if {$release eq {}} {
        set release $::release_mid
    }
    set divided [expr {$::ratio / $frequency}]
    set rises {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend rises [expr {$release + ($cycle + 1 - $::restart_phase) * $divided}]
    }
    return $rises
}

# largest difference in ps, or an error when the edge counts differ
proc worst_ps {measured expected} {
    if {[llength $measured] != [llength $expected]} {
        error "[llength $measured] rising edges, expected [llength $expected]: $measured"
    }
    set worst 0.0
    foreach time $measured ideal $expected {
        set worst [expr {max($worst, abs($time - $ideal) * 1e12)}]
    }
    return $worst
}

proc restart_pulse {} {
    return [list $::hold_from $::release]
}

# running from the start
# the grid's point at 110 ns, so u = f t / ratio - 5.5 and the edges fall half a divided
# period off the deck's start
test runs-from-start {with div_start low the divided clock runs from the deck's start} -body {
    set measured [rises free 14 132 120n {t_first=110n}]
    set divided [expr {$ratio / 800.8e6}]
    set expected {}
    for {set cycle 0} {$cycle < 6} {incr cycle} {
        lappend expected [expr {($cycle + 0.5) * $divided}]
    }
    expr {[worst_ps $measured $expected] < 1}
} -result 1

test operating-point-start {started from an operating point, the same edges} -body {
    set measured [rises free_op 14 132 120n {t_first=110n} {} {}]
    set divided [expr {$ratio / 800.8e6}]
    set expected {}
    for {set cycle 0} {$cycle < 6} {incr cycle} {
        lappend expected [expr {($cycle + 0.5) * $divided}]
    }
    expr {[worst_ps $measured $expected] < 1}
} -result 1

# restart
test restart-held-low {held low while div_start is high, no edge until the restart's first} -body {
    lassign [run_oscillator held 14 132 150n {} [restart_pulse]] times values
    set high 0.0
    foreach time $times value $values {
        if {$time > $hold_from + 0.5e-9 && $time < $release} {
            set high [expr {max($high, $value)}]
        }
    }
    set measured [rises_after [measure::crossings $times $values [expr {$vdd / 2}] rise] $hold_from]
    list [expr {$high < 1e-3}] [expr {[worst_ps $measured [restarted_rises [llength $measured] 800.8e6]] < 5}] \
        [llength $measured]
} -result {1 1 4}

test restart-in-low-part {released half a cycle on, the first edge half a divided period later} -body {
    set measured [rises_after [rises low_part 14 128 150n {restart_phase=0.5} [restart_pulse]] $hold_from]
    set expected [expr {$release_mid + 0.5 * $ratio / 800e6}]
    list [expr {abs([lindex $measured 0] - $expected) < 5e-12}] [llength $measured]
} -result {1 4}

test restart-again {a second restart sets the phase afresh, whatever it was} -body {
    set second 113e-9
    set measured [rises again 14 132 200n {} [list $hold_from $release 97e-9 $second]]
    set expected [restarted_rises 3 800.8e6 [expr {$second + 25e-12}]]
    expr {[worst_ps [lrange [rises_after $measured [expr {$second + 1e-9}]] 0 2] $expected] < 5}
} -result 1

# frequency offsets, every period after the restart
test fast-ring-earlier {1e-3 fast: edges 20 ps earlier a cycle} -body {
    set measured [rises_after [rises fast 14 132 345n {} [restart_pulse]] $release]
    set drift [expr {([lindex $measured end] - [lindex $measured 0]) / ([llength $measured] - 1) - $period}]
    list [expr {abs($drift * 1e12 + 20) < 0.1}] [expr {[worst_ps $measured [restarted_rises 14 800.8e6]] < 5}]
} -result {1 1}

test slow-ring-later {1e-3 slow: edges 20 ps later a cycle} -body {
    set measured [rises_after [rises slow 14 124 345n {} [restart_pulse]] $release]
    set drift [expr {([lindex $measured end] - [lindex $measured 0]) / ([llength $measured] - 1) - $period}]
    list [expr {abs($drift * 1e12 - 20) < 0.1}] [expr {[worst_ps $measured [restarted_rises 14 799.2e6]] < 5}]
} -result {1 1}

# band and bend
test band-lower {a band lower runs band_ratio faster} -body {
    set measured [rises_after [rises band_lower 13 128 345n {} [restart_pulse]] $release]
    expr {[worst_ps $measured [restarted_rises 14 [expr {800e6 * 1.02}]]] < 5}
} -result 1

test band-ratio-given {a band lower with band_ratio 1.005} -body {
    set measured [rises_after [rises band_ratio 13 128 345n {band_ratio=1.005} [restart_pulse]] $release]
    expr {[worst_ps $measured [restarted_rises 14 [expr {800e6 * 1.005}]]] < 5}
} -result 1

test bend {20 codes above code_fit: slope * 20 + bend * 400} -body {
    set measured [rises_after [rises bend 14 148 345n {bend=1000} [restart_pulse]] $release]
    expr {[worst_ps $measured [restarted_rises 14 [expr {800e6 + 2e5 * 20 + 1000 * 400}]]] < 5}
} -result 1

test restart-phase-given {restart_phase 0.1 brings the first edge 0.08 of a divided cycle earlier} -body {
    set measured [rises_after [rises phase_given 14 128 150n {restart_phase=0.1} [restart_pulse]] $release]
    set expected [expr {$release_mid + 0.9 * $ratio / 800e6}]
    expr {abs([lindex $measured 0] - $expected) < 5e-12}
} -result 1

# edge shape
test edge-shape {10-90 % rise time follows edge, high time follows duty} -body {
    set results {}
    foreach {edge duty} {100e-12 0.25 300e-12 0.5 100e-12 0.0625} {
        lassign [run_oscillator edge_[expr {round($edge * 1e12)}] 14 128 200n "edge=$edge duty=$duty"] times values
        set low [measure::crossings $times $values [expr {0.1 * $vdd}] rise]
        set high [measure::crossings $times $values [expr {0.9 * $vdd}] rise]
        set middle [measure::crossings $times $values [expr {0.5 * $vdd}] rise]
        set falls [measure::crossings $times $values [expr {0.5 * $vdd}] fall]
        set top [lindex $high 1]
        set bottom [lindex $low [expr {[lsearch -sorted -real -bisect $low $top]}]]
        set rise_time [expr {$top - $bottom}]
        set high_time [expr {[lindex [rises_after $falls [lindex $middle 1]] 0] - [lindex $middle 1]}]
        lappend results [expr {abs($rise_time / $edge - 1) < 0.2}] \
            [expr {abs($high_time / ($duty * $period) - 1) < 0.01}]
    }
    return $results
} -result {1 1 1 1 1 1}

# failures: the run must fail, and its log must say why
proc failed_run {name parameters} {
    set caught [catch {rises $name 14 128 200n $parameters} message]
    set log [spice::read_file [file join $::scratch $name.log]]
    return [list $caught [string match {*ngspice run*failed*} $message] $log]
}

test missing-osdi {a .spiceinit naming no model file fails the run} -setup {
    set env(SPICE_USERINIT_DIR) [file join $scratch missing]
    write_init $env(SPICE_USERINIT_DIR) [file join $scratch nothing.osdi]
} -body {
    lassign [failed_run missing {}] caught reported log
    list $caught $reported [string match {*Error opening osdi lib*nothing.osdi*} $log]
} -cleanup {
    set env(SPICE_USERINIT_DIR) [file join $scratch init]
} -result {1 1 1}

test garbled-value {a parameter value that is no number fails the run} -body {
    lassign [failed_run garbled {f_ref=fifty}] caught reported log
    list $caught $reported [string match {*Undefined parameter \[fifty\]*} $log]
} -result {1 1 1}

test out-of-range {a duty outside 0 to 1 fails the run} -body {
    lassign [failed_run out_of_range {duty=1.5}] caught reported log
    list $caught $reported [string match {*Parameter duty is out of bounds*} $log]
} -result {1 1 1}

test misspelled-name {a misspelled parameter name fails the run} -body {
    lassign [failed_run misspelled {ratoi=16}] caught reported log
    list $caught $reported [string match {*unrecognized parameter (ratoi)*} $log]
} -result {1 1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
file delete -force $scratch
exit $failed
