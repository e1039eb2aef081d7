set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib tdc_decode.tcl]
source [file join $here lib spice.tcl]

proc fail {message} {
    puts stderr "tdc: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
foreach path [list $header $netlist $cells] {
    if {![file isfile $path]} {
        fail "no file $path"
    }
}
file mkdir $dir

set period 20e-9
set edge 300e-12
set first_edge 5e-9
set warmup 2
set taps 24
# a sign is not judged below this error, where the arbiter may go either way
set deadband_ps 2.0
# the logic captures the outputs on the falling edge of ref_clk
set capture_delay 10e-9

# error staircase, ps
# sign-off reads 50 ps apart out to 900 ps, with fine errors near zero for the sign;
# TDC_SWEEP=full reads 10 ps apart over +-400 ps. The fine errors all fall in the wide
# first code, so the sign-off step is fitted on the 50 ps grid alone.
if {![info exists env(TDC_SWEEP)] || $env(TDC_SWEEP) eq ""} {
    set sweep signoff
} else {
    set sweep $env(TDC_SWEEP)
}
set errors {}
set fine {}
switch -- $sweep {
    full {
        for {set e -1000} {$e < -400} {incr e 50} {
            lappend errors $e
        }
        for {set e -400} {$e <= 400} {incr e 10} {
            lappend errors $e
            if {$e == 0} {
                lappend errors 2 5
            } elseif {$e == -10} {
                lappend errors -5 -2
            }
        }
        for {set e 450} {$e <= 1000} {incr e 50} {
            lappend errors $e
        }
    }
    signoff {
        set magnitudes {1000}
        for {set e 900} {$e >= 50} {incr e -50} {
            lappend magnitudes $e
        }
        set fine {20 10 5 2}
        lappend magnitudes {*}$fine
        foreach e $magnitudes {
            lappend errors -$e
        }
        lappend errors 0
        foreach e [lreverse $magnitudes] {
            lappend errors $e
        }
    }
    default {
        fail "TDC_SWEEP is \"$sweep\", expected full or nothing"
    }
}
set applied [concat [lrepeat $warmup 100] $errors]

# reference and divided sources
proc square {start} {
    global period edge vdd
    set high [expr {$start + $period / 2}]
    return [format "%.6e 0 %.6e %s %.6e %s %.6e 0" $start [expr {$start + $edge}] $vdd $high $vdd [expr {$high + $edge}]]
}
set ref_points "0 0"
set div_points "0 0"
set cycle 0
foreach e $applied {
    set ref_time [expr {$first_edge + $cycle * $period}]
    append ref_points " [square $ref_time]"
    append div_points " [square [expr {$ref_time + $e * 1e-12}]]"
    incr cycle
}
set stop_time [expr {$first_edge + $cycle * $period}]

set qs {}
for {set k 0} {$k < $taps} {incr k} {
    lappend qs q$k
}

set vectors [concat v(stop) [lmap q $qs {string cat v($q)}] v(sign_out) i(vcore) i(vbuffer)]

set deck [file join $dir tdc.cir]
set data [file join $dir tdc.dat]
set log [file join $dir tdc.log]
file delete -force $data

set channel [open $deck w]
puts $channel "* tdc bench
.include $header
.include $cells
.include $netlist

vbuffer vbuffer 0 $vdd
vcore vcore 0 $vdd

* reference and divided inputs, 50 ohm with pad
vrefsource refsource 0 pwl($ref_points)
vdivsource divsource 0 pwl($div_points)
rref refsource refpad 50
rdiv divsource divpad 50
cpadref refpad 0 500f
cpaddiv divpad 0 500f
xrefbuffer refpad ref vbuffer 0 ref_buffer
xdivbuffer divpad div vbuffer 0 ref_buffer

* ref_clk and div_clk loads, logic input and route estimate
clogicref ref 0 10f
cwref ref 0 20f
clogicdiv div 0 10f
cwdiv div 0 20f

xpfd ref div start stop sign vcore 0 pfd
xtdc start stop sign $qs sign_out vcore 0 tdc

* logic capture inputs and route estimate
[join [lmap q [concat $qs sign_out] {string cat "cload$q $q 0 5f"}] \n]

.control
set num_threads=1
option method=trap klu bypass=1
* at tt, trtol 2 with a 500 ps maximum step decoded the codes of trtol 1 with
* 100 ps but one bit at a code edge, and the default trtol moved codes by two
option trtol=2
save $vectors
tran 1p $stop_time 0 500p
set wr_singlescale
set wr_vecnames
wrdata $data $vectors
quit
.endc
.end"
close $channel

set started [clock milliseconds]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    fail "ngspice failed ($message), see $log"
}
set channel [open $log r]
set text [read $channel]
close $channel
foreach pattern {{timestep too small} {singular matrix} {no such vector} {error:}} {
    if {[string match -nocase "*$pattern*" $text]} {
        fail "ngspice reported \"$pattern\", see $log"
    }
}
set cpu_s [expr {([clock milliseconds] - $started) / 1000.0}]

set columns [measure::read_columns $data [expr {$taps + 5}]]
set time [lindex $columns 0]
set stop [lindex $columns 1]
set outputs [lrange $columns 2 [expr {$taps + 2}]]
set core_current [lindex $columns end-1]
set buffer_current [lindex $columns end]

proc value_at {times values at} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "value_at: $at outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    return [expr {$t1 > $t0 ? $v0 + ([lindex $values $high] - $v0) * ($at - $t0) / ($t1 - $t0) : $v0}]
}

# samples at the capture edge, and settling after each stop edge
# stop can start near mid-rail from the operating point (ff) and rise before any
# input edge, so crossings before the first reference edge are dropped
set stop_edges {}
foreach t [measure::crossings $time $stop [expr {$vdd / 2}] rise] {
    if {$t > $first_edge} {
        lappend stop_edges $t
    }
}
if {[llength $stop_edges] != [llength $applied]} {
    fail "[llength $stop_edges] stop edges for [llength $applied] cycles"
}
set transitions {}
foreach column $outputs {
    lappend transitions [lsort -real [concat \
        [measure::crossings $time $column [expr {0.1 * $vdd}] rise] \
        [measure::crossings $time $column [expr {0.1 * $vdd}] fall] \
        [measure::crossings $time $column [expr {0.9 * $vdd}] rise] \
        [measure::crossings $time $column [expr {0.9 * $vdd}] fall]]]
}

set codes {}
set signs {}
set settle 0.0
set line_settle 0.0
set cycle_settles {}
set cycle 0
if {[catch {
    foreach e $applied stop_edge $stop_edges {
        set ref_time [expr {$first_edge + $cycle * $period}]
        incr cycle
        if {$cycle <= $warmup} {
            continue
        }
        set capture [expr {$ref_time + $capture_delay}]
        if {$stop_edge < $ref_time || $stop_edge > $capture} {
            error "stop edge at $stop_edge outside its cycle from $ref_time"
        }
        set levels [lmap column $outputs {value_at $time $column $capture}]
        set bits [tdc_decode::bits $levels $vdd]
        lappend codes [tdc_decode::code [lrange $bits 0 end-1] $taps]
        lappend signs [lindex $bits end]

        set last 0.0
        set index 0
        foreach list $transitions {
            foreach t $list {
                if {$t > $stop_edge && $t < $capture} {
                    set settle [expr {max($settle, $t - $stop_edge)}]
                    set last [expr {max($last, $t - $stop_edge)}]
                    if {$index < $taps} {
                        set line_settle [expr {max($line_settle, $t - $stop_edge)}]
                    }
                }
            }
            incr index
        }
        if {$last > 0} {
            lappend cycle_settles $last
        }
    }
    if {[llength $cycle_settles] == 0} {
        error "no output changed over the sweep"
    }
    set cycle_settles [lsort -real $cycle_settles]
    set settle_median [lindex $cycle_settles [expr {[llength $cycle_settles] / 2}]]

    set fit_errors {}
    set fit_codes {}
    foreach e $errors code $codes {
        if {abs($e) ni $fine} {
            lappend fit_errors $e
            lappend fit_codes $code
        }
    }
    lassign [tdc_decode::fit_step $fit_errors $fit_codes $taps] step offset
    set range_positive [tdc_decode::side_range $errors $codes $step 1]
    set range_negative [tdc_decode::side_range $errors $codes $step -1]
    set wrong [tdc_decode::sign_errors $errors $signs $deadband_ps]

    set from [expr {$first_edge + $warmup * $period - 1e-9}]
    set to [expr {$stop_time - 1e-9}]
    set core_power [measure::average_power $time $core_current $vdd $from $to]
    set buffer_power [measure::average_power $time $buffer_current $vdd $from $to]
} message]} {
    fail "measure failed: $message"
}

set table [open [file join $dir tdc_codes.txt] w]
puts $table "error_ps code sign"
foreach e $errors code $codes sign $signs {
    puts $table "$e $code $sign"
}
close $table

puts "range_ps = [format %.1f [expr {min($range_positive, $range_negative)}]]"
puts "range_positive_ps = [format %.1f $range_positive]"
puts "range_negative_ps = [format %.1f $range_negative]"
puts "sign_errors = $wrong"
puts "sign_samples = [llength $errors]"
puts "sign_deadband_ps = $deadband_ps"
puts "step_ps = [format %.2f $step]"
puts "offset_codes = [format %.2f $offset]"
puts "settle_ps = [format %.1f [expr {$settle * 1e12}]]"
puts "settle_median_ps = [format %.1f [expr {$settle_median * 1e12}]]"
puts "line_settle_ps = [format %.1f [expr {$line_settle * 1e12}]]"
puts "tdc_power_mw = [format %.4f [expr {$core_power * 1e3}]]"
puts "ref_buffer_power_mw = [format %.4f [expr {$buffer_power * 1e3 / 2}]]"
puts "sim_seconds = [format %.1f $cpu_s]"
spice::figure cpu_seconds [spice::child_cpu_seconds] %.0f
