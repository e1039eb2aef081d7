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
set t_first 100e-9
set t_start_default [expr {$t_first - 0.5 * $period}]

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
    lappend nodes div_clk
    return $nodes
}

# runs one deck and returns {times values} of div_clk
proc run_oscillator {name band code stop {parameters {}} {start uic}} {
    set data [file join $::scratch $name.data]
    set deck [file join $::scratch $name.cir]
    set log [file join $::scratch $name.log]
    spice::write_file $deck [join [list \
        "settling oscillator, $name" \
        "vhigh high 0 $::vdd" \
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

proc rises {name band code stop {parameters {}} {start uic}} {
    lassign [run_oscillator $name $band $code $stop $parameters $start] times values
    return [measure::crossings $times $values [expr {$::vdd / 2}] rise]
}

# edges of a constant delay rate from t_start on: x = error0 + rate * (t - t_start)
proc ideal_rises {count rate {error0 0.0} {t_start {}}} {
    if {$t_start eq {}} {
        set t_start $::t_start_default
    }
    set rises {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend rises [expr {($::t_first + $cycle * $::period + $error0 - $rate * $t_start) / (1 - $rate)}]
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

proc rate_of {frequency} {
    return [expr {1 - $frequency / (16 * $::f_ref)}]
}

# frequency offsets
test fast-ring-earlier {1e-3 fast: edges 20 ps earlier a cycle} -body {
    set measured [rises fast 14 132 345n]
    set rate [rate_of 800.8e6]
    set drift [expr {([lindex $measured end] - [lindex $measured 0]) / ([llength $measured] - 1) - $period}]
    list [expr {abs($drift * 1e12 + 20) < 0.1}] [expr {[worst_ps $measured [ideal_rises 13 $rate]] < 1}]
} -result {1 1}

test slow-ring-later {1e-3 slow: edges 20 ps later a cycle} -body {
    set measured [rises slow 14 124 345n]
    set rate [rate_of 799.2e6]
    set drift [expr {([lindex $measured end] - [lindex $measured 0]) / ([llength $measured] - 1) - $period}]
    list [expr {abs($drift * 1e12 - 20) < 0.1}] [expr {[worst_ps $measured [ideal_rises 13 $rate]] < 1}]
} -result {1 1}

# zero offset and initial delay
test zero-offset {edges on the ideal grid, started from an operating point} -body {
    set measured [rises zero 14 128 345n {} {}]
    expr {[worst_ps $measured [ideal_rises 13 0.0]] < 0.5}
} -result 1

test initial-delay {error0 of 200 ps delays every edge} -body {
    set measured [rises delayed 14 128 345n {error0=200p}]
    expr {[worst_ps $measured [ideal_rises 13 0.0 200e-12]] < 0.5}
} -result 1

# band and bend
test band-lower {a band lower runs band_ratio faster} -body {
    set measured [rises band_lower 13 128 345n]
    set rate [rate_of [expr {800e6 * 1.02}]]
    expr {[worst_ps $measured [ideal_rises 13 $rate]] < 1}
} -result 1

test band-ratio-given {a band lower with band_ratio 1.005} -body {
    set measured [rises band_ratio 13 128 345n {band_ratio=1.005}]
    set rate [rate_of [expr {800e6 * 1.005}]]
    expr {[worst_ps $measured [ideal_rises 13 $rate]] < 1}
} -result 1

test bend {20 codes above code_fit: slope * 20 + bend * 400} -body {
    set measured [rises bend 14 148 345n {bend=1000}]
    set rate [rate_of [expr {800e6 + 2e5 * 20 + 1000 * 400}]]
    expr {[worst_ps $measured [ideal_rises 13 $rate]] < 1}
} -result 1

# gate and edge shape
test start-gate {no edge before a given t_start, and the first edge after it} -body {
    set t_start 110e-9
    lassign [run_oscillator gated 14 132 345n {t_start=110n}] times values
    set before 0.0
    foreach time $times value $values {
        if {$time < $t_start - 50e-12} {
            set before [expr {max($before, abs($value))}]
        }
    }
    set measured [measure::crossings $times $values [expr {$vdd / 2}] rise]
    set expected [lrange [ideal_rises 13 [rate_of 800.8e6] 0.0 $t_start] 1 end]
    list [expr {$before < 1e-6}] [expr {[worst_ps $measured $expected] < 1}]
} -result {1 1}

test edge-shape {10-90 % rise time follows edge, high time follows duty} -body {
    set results {}
    foreach {edge duty} {100e-12 0.25 300e-12 0.5} {
        lassign [run_oscillator edge_[expr {round($edge * 1e12)}] 14 128 200n "edge=$edge duty=$duty"] times values
        set low [measure::crossings $times $values [expr {0.1 * $vdd}] rise]
        set high [measure::crossings $times $values [expr {0.9 * $vdd}] rise]
        set middle [measure::crossings $times $values [expr {0.5 * $vdd}] rise]
        set falls [measure::crossings $times $values [expr {0.5 * $vdd}] fall]
        set top [lindex $high 1]
        set bottom [lindex $low [expr {[lsearch -sorted -real -bisect $low $top]}]]
        set rise_time [expr {$top - $bottom}]
        set high_time [expr {[lindex $falls 1] - [lindex $middle 1]}]
        lappend results [expr {abs($rise_time / $edge - 1) < 0.2}] \
            [expr {abs($high_time / ($duty * $period) - 1) < 0.01}]
    }
    return $results
} -result {1 1 1 1}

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
