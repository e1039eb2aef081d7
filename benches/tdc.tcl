set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib tdc_decode.tcl]
source [file join $here lib tdc_measure.tcl]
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
# signs are not judged below 2 ps, where the arbiter may go either way
set deadband_ps 2.0
# far error magnitude
set far_ps [expr {round(($period - 1e-9) * 1e12)}]
# only the far errors bring a pair within the detector's blind time (up to 2.3 ns) of its
# neighbour, so a cycle 1 ns inside them must keep its edges
set absorbed_bound_ps [expr {$far_ps - 1000}]
# the capture comes half a period after the reference edge, and a word settles within
# 2.6 ns of the later input edge at ss, so only larger positive errors may read stale
set stale_bound_ps [expr {round(($period / 2 - 3e-9) * 1e12)}]

# error sweep in ps
# each magnitude is read negative then positive, and small and large magnitudes
# alternate so that a stale word reads far off
if {![info exists env(TDC_SWEEP)] || $env(TDC_SWEEP) eq ""} {
    set sweep signoff
} else {
    set sweep $env(TDC_SWEEP)
}
switch -- $sweep {
    signoff {
        set magnitudes {2 5 10 20 35 60 120 200 280 360}
        lappend magnitudes 450 490 520 550 580 610 640 670 700 740 800 860 920
        lappend magnitudes 1500 4000 8000 12000 17000
    }
    full {
        set magnitudes {2 5}
        for {set e 10} {$e <= 1000} {incr e 10} {
            lappend magnitudes $e
        }
        lappend magnitudes 1500 4000 8000 8500 9000 12000 17000
    }
    default {
        fail "TDC_SWEEP is \"$sweep\", expected full or nothing"
    }
}
set magnitudes [lsort -integer $magnitudes]
set errors [list 0 -$far_ps $far_ps 0]
while {[llength $magnitudes] > 0} {
    lappend errors -[lindex $magnitudes 0] [lindex $magnitudes 0]
    set magnitudes [lrange $magnitudes 1 end]
    if {[llength $magnitudes] > 0} {
        lappend errors -[lindex $magnitudes end] [lindex $magnitudes end]
        set magnitudes [lrange $magnitudes 0 end-1]
    }
}
set applied [concat [lrepeat $warmup 100] $errors]

# pairs at least 1 ns apart
foreach e [lrange $applied 0 end-1] next [lrange $applied 1 end] {
    set gap [expr {$period * 1e12 + min(0, $next) - max(0, $e)}]
    if {$gap < 999.0} {
        fail "errors $e then $next ps leave $gap ps between the pairs"
    }
}

# reference and divided sources
# divided pulses are cut to half the gap to the next divided edge, which a far error
# brings within 1 ns
proc pulse {start width} {
    global edge vdd
    set high [expr {$start + $width}]
    return [format "%.6e 0 %.6e %s %.6e %s %.6e 0" $start [expr {$start + $edge}] $vdd $high $vdd [expr {$high + $edge}]]
}
set ref_points "0 0"
set div_points "0 0"
set count [llength $applied]
for {set cycle 0} {$cycle < $count} {incr cycle} {
    set ref_time [expr {$first_edge + $cycle * $period}]
    set div_time [expr {$ref_time + [lindex $applied $cycle] * 1e-12}]
    set width [expr {$period / 2}]
    if {$cycle + 1 < $count} {
        set next [expr {$ref_time + $period + [lindex $applied $cycle+1] * 1e-12}]
        set width [expr {min($width, ($next - $div_time) / 2)}]
    }
    append ref_points " [pulse $ref_time [expr {$period / 2}]]"
    append div_points " [pulse $div_time $width]"
}
set stop_time [expr {$first_edge + $count * $period}]

# tap nodes and saved vectors
set qs {}
for {set k 0} {$k < $taps} {incr k} {
    lappend qs q$k
}
set nodes [concat ref div start stop $qs sign_out xtdc.sign_clock xtdc.sign_b xpfd.reset_b xpfd.up xpfd.down]
set vectors [concat [lmap node $nodes {string cat v($node)}] i(vcore) i(vbuffer)]

# deck and run
set deck [file join $dir tdc.cir]
set data [file join $dir tdc.dat]
set log [file join $dir tdc.log]
file delete -force $data

spice::write_file $deck "* tdc bench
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
.end
"

if {[catch {spice::run $deck $log} sim_seconds]} {
    fail $sim_seconds
}

# start-up crossings are dropped, because stop can sit near mid-rail at the ff
# operating point and rise before any input moves
proc edges {name edge {level 0.5}} {
    global columns nodes time vdd first_edge
    set values [lindex $columns [expr {[lsearch -exact $nodes $name] + 1}]]
    set result {}
    foreach t [measure::crossings $time $values [expr {$level * $vdd}] $edge] {
        if {$t > $first_edge / 2} {
            lappend result $t
        }
    }
    return $result
}

if {[catch {
    set columns [measure::read_columns $data [expr {[llength $vectors] + 1}]]
    set time [lindex $columns 0]
    set core_current [lindex $columns end-1]
    set buffer_current [lindex $columns end]

    set ref_rises [edges ref rise]
    set div_rises [edges div rise]
    if {[llength $ref_rises] != $count || [llength $div_rises] != $count} {
        error "[llength $ref_rises] reference and [llength $div_rises] divided edges for $count cycles"
    }
    set inputs [lsort -real [concat $ref_rises $div_rises]]
    set ref_falls [edges ref fall]
    set stop_rises [edges stop rise]
    set start_rises [edges start rise]

    set outputs [lmap node [concat $qs sign_out] {lindex $columns [expr {[lsearch -exact $nodes $node] + 1}]}]
    set transitions {}
    foreach node [concat $qs sign_out] {
        foreach level {0.1 0.9} {
            foreach direction {rise fall} {
                lappend transitions {*}[edges $node $direction $level]
            }
        }
    }
    set transitions [lsort -real $transitions]

    # stop edge of each cycle
    set stops {}
    set captures {}
    set true_errors {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set ref_time [lindex $ref_rises $cycle]
        set div_time [lindex $div_rises $cycle]
        set opens [expr {min($ref_time, $div_time)}]
        set closes {}
        if {$cycle + 1 < $count} {
            set closes [expr {min([lindex $ref_rises $cycle+1], [lindex $div_rises $cycle+1])}]
        }
        lappend stops [tdc_measure::first_after $stop_rises $opens $closes]
        set capture [tdc_measure::first_after $ref_falls $ref_time]
        if {$capture eq {}} {
            error "no fall of ref_clk after the reference edge at $ref_time"
        }
        lappend captures $capture
        lappend true_errors [expr {($div_time - $ref_time) * 1e12}]
    }
    set flags [tdc_measure::stale $stops $captures $transitions]

    # words at the capture edge
    set codes {}
    set signs {}
    set intervals {}
    set settle 0.0
    foreach stop $stops capture $captures stale $flags {
        if {$stale} {
            lappend codes {}
            lappend signs {}
            lappend intervals {}
            continue
        }
        set bits [tdc_decode::bits [lmap column $outputs {measure::sample_at $time $column $capture}] $vdd]
        lappend codes [tdc_decode::code [lrange $bits 0 end-1] $taps]
        lappend signs [lindex $bits end]
        set start [tdc_measure::last_before $start_rises $stop]
        if {$start eq {}} {
            error "no start edge ahead of the stop edge at $stop"
        }
        lappend intervals [expr {($stop - $start) * 1e12}]
        set last [tdc_measure::last_before $transitions $capture $stop]
        if {$last ne {}} {
            set settle [expr {max($settle, $last - $stop)}]
        }
    }

    # a cycle that lost an input edge pairs other cycles' edges and is left out
    set ref_absorbed [tdc_measure::absorbed $ref_rises [edges xpfd.up rise]]
    set div_absorbed [tdc_measure::absorbed $div_rises [edges xpfd.down rise]]
    set absorbed [expr [join [concat $ref_absorbed $div_absorbed] +]]
    set swept {}
    for {set cycle $warmup} {$cycle < $count} {incr cycle} {
        if {![lindex $ref_absorbed $cycle] && ![lindex $div_absorbed $cycle]} {
            lappend swept $cycle
        }
    }

    # a lost edge also shifts the next cycle's pairing, so each cycle stands at the larger
    # of its own and the previous error
    set reach {}
    set previous 0.0
    foreach error $true_errors {
        lappend reach [expr {max(abs($error), abs($previous))}]
        set previous $error
    }
    set lost [lmap ref $ref_absorbed div $div_absorbed {expr {$ref + $div}}]
    set absorbed_inside [tdc_measure::count_below $reach $lost $absorbed_bound_ps]

    # step fit
    set fit_intervals {}
    set fit_codes {}
    foreach cycle $swept {
        if {![lindex $flags $cycle]} {
            lappend fit_intervals [lindex $intervals $cycle]
            lappend fit_codes [lindex $codes $cycle]
        }
    }
    lassign [tdc_measure::fit_step $fit_intervals $fit_codes $taps] step offset

    # range and signs
    set judged_errors {}
    set decoded {}
    set sign_applied {}
    set sign_values {}
    set sign_stops {}
    set stale_count 0
    set judged_stale {}
    foreach cycle $swept {
        lappend judged_errors [lindex $true_errors $cycle]
        lappend judged_stale [lindex $flags $cycle]
        if {[lindex $flags $cycle]} {
            lappend decoded stale
            incr stale_count
            continue
        }
        lappend decoded [tdc_decode::decode [lindex $codes $cycle] [lindex $signs $cycle] $step]
        lappend sign_applied [lindex $applied $cycle]
        lappend sign_values [lindex $signs $cycle]
        if {abs([lindex $applied $cycle]) >= $deadband_ps} {
            lappend sign_stops [lindex $stops $cycle]
        }
    }
    set stale_inside [tdc_measure::count_below $judged_errors $judged_stale $stale_bound_ps]
    set range_positive [tdc_measure::side_range $judged_errors $decoded $step 1]
    set range_negative [tdc_measure::side_range $judged_errors $decoded $step -1]
    set wrong [tdc_decode::sign_errors $sign_applied $sign_values $deadband_ps]

    # sign flop timing
    set all_stops [lsearch -all -inline -not -exact [lrange $stops $warmup end] {}]
    set clocks [edges xtdc.sign_clock rise]
    set changes [lsort -real [concat [edges xtdc.sign_b rise] [edges xtdc.sign_b fall]]]
    set margin [tdc_measure::sign_margin $all_stops $clocks [edges xpfd.reset_b fall] $changes $inputs]
    set setup [tdc_measure::sign_setup $sign_stops $clocks $changes $inputs]

    # supply power
    set from [expr {[lindex $ref_rises $warmup] - 1e-9}]
    set to [expr {[lindex $ref_rises end] + $period - 1e-9}]
    set core_power [measure::average_power $time $core_current $vdd $from $to]
    set buffer_power [measure::average_power $time $buffer_current $vdd $from $to]
} message]} {
    fail "measure failed: $message"
}

# codes table
set table [open [file join $dir tdc_codes.txt] w]
puts $table "applied_ps true_ps interval_ps code sign stale absorbed"
for {set cycle $warmup} {$cycle < $count} {incr cycle} {
    set row [list [lindex $applied $cycle] [format %.2f [lindex $true_errors $cycle]]]
    foreach value [list [lindex $intervals $cycle] [lindex $codes $cycle] [lindex $signs $cycle]] {
        lappend row [expr {$value eq {} ? "-" : [format %.6g $value]}]
    }
    lappend row [lindex $flags $cycle] [expr {[lindex $ref_absorbed $cycle] + [lindex $div_absorbed $cycle]}]
    puts $table [join $row " "]
}
close $table

# figures
puts "range_ps = [format %.1f [expr {min($range_positive, $range_negative)}]]"
puts "range_positive_ps = [format %.1f $range_positive]"
puts "range_negative_ps = [format %.1f $range_negative]"
puts "sign_errors = $wrong"
puts "sign_samples = [llength $sign_applied]"
puts "sign_deadband_ps = $deadband_ps"
puts "sign_margin_ps = [format %.1f [expr {$margin * 1e12}]]"
puts "sign_setup_ps = [format %.1f [expr {$setup * 1e12}]]"
puts "stale_captures = $stale_count"
puts "stale_inside = $stale_inside"
puts "stale_bound_ps = $stale_bound_ps"
puts "absorbed_edges = $absorbed"
puts "absorbed_inside = $absorbed_inside"
puts "absorbed_bound_ps = $absorbed_bound_ps"
puts "step_ps = [format %.2f $step]"
puts "offset_codes = [format %.2f $offset]"
puts "settle_ps = [format %.1f [expr {$settle * 1e12}]]"
puts "tdc_power_mw = [format %.4f [expr {$core_power * 1e3}]]"
puts "ref_buffer_power_mw = [format %.4f [expr {$buffer_power * 1e3 / 2}]]"
puts "sim_seconds = [format %.1f $sim_seconds]"
spice::figure cpu_seconds [spice::child_cpu_seconds] %.0f
