source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
file mkdir $dir

# staircase timing
# a band change moves the common mode, and the first code of a sweep waits for it
# windows scale with a period estimate from the typical band table, so a slow
# corner still sees at least three periods in each window
set edge 200e-12
set band_settle 5e-9
set sweep_settle 20e-9
set window_min 4e-9
set window_periods 4.0

proc period_estimate {band} {
    return [expr {1.0 / (280e6 * pow(4.64, (63 - $band) / 63.0))}]
}

proc bits {value width} {
    set result {}
    for {set k 0} {$k < $width} {incr k} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

# control levels for one code, in port order band0..5 ft0..14 fb0..3
proc code_levels {band fine} {
    set levels [bits $band 6]
    set units [expr {$fine >> 4}]
    for {set k 0} {$k < 15} {incr k} {
        lappend levels [expr {$k < $units}]
    }
    return [concat $levels [bits [expr {$fine & 15}] 4]]
}

proc control_names {} {
    set names {}
    for {set k 0} {$k < 6} {incr k} { lappend names band$k }
    for {set k 0} {$k < 15} {incr k} { lappend names ft$k }
    for {set k 0} {$k < 4} {incr k} { lappend names fb$k }
    return $names
}

# segments are {band fine start measure_from end}
proc add_segment {segments_var band fine settle window} {
    upvar $segments_var segments
    set start [expr {[llength $segments] ? [lindex $segments end 4] : 0.0}]
    lappend segments [list $band $fine $start [expr {$start + $settle}] [expr {$start + $settle + $window}]]
}

# each control line is a pwl source behind 1 kohm with 200 ps edges
proc control_sources {segments vdd edge} {
    set names [control_names]
    set first [lindex $segments 0]
    set previous [code_levels [lindex $first 0] [lindex $first 1]]
    set points {}
    foreach level $previous {
        lappend points [list 0 [expr {$level * $vdd}]]
    }
    foreach segment [lrange $segments 1 end] {
        lassign $segment band fine start
        set levels [code_levels $band $fine]
        for {set k 0} {$k < [llength $names]} {incr k} {
            set old [lindex $previous $k]
            set new [lindex $levels $k]
            if {$old != $new} {
                set line [lindex $points $k]
                lappend line $start [expr {$old * $vdd}] [expr {$start + $edge}] [expr {$new * $vdd}]
                lset points $k $line
            }
        }
        set previous $levels
    }
    set text ""
    foreach name $names line $points {
        append text "v$name ${name}_s 0 pwl([join $line { }])\n"
        append text "r$name ${name}_s $name 1k\n"
    }
    return $text
}

proc bench_deck {corner segments edge name} {
    set vdd [dict get $corner vdd]
    set dir [dict get $corner dir]
    set stop [lindex $segments end 4]
    set ports "s1p s1n s2p s2n s3p s3n [join [control_names] { }] vf0 vf1 vf2 vf4 vf8 vf16"
    set deck "vco bench $name\n"
    append deck ".include [dict get $corner header]\n"
    append deck ".include [dict get $corner netlist]\n"

    # separate supplies so the ring's own power can be read
    append deck "vring vdda 0 $vdd\n"
    append deck "vbias vddbias 0 $vdd\n"
    append deck "vbuffer vddbuffer 0 $vdd\n"
    append deck "xring $ports vdda 0 ring\n"
    append deck "xbias vf0 vf1 vf2 vf4 vf8 vf16 vddbias 0 var_bias\n"
    append deck [control_sources $segments $vdd $edge]

    # every ring node carries one positive and one negative phase-buffer input and one divider-buffer input
    foreach pair {{s1p s1n} {s2p s2n} {s3p s3n} {s1n s1p} {s2n s2p} {s3n s3p}} phase {0 1 2 3 4 5} {
        append deck "xphase$phase $pair phase$phase vddbuffer 0 phase_buffer\n"
        append deck "cphase$phase phase$phase 0 218f\n"
    }
    append deck "xdivider_buffer s1p s1n divider_clock vddbuffer 0 div_buffer\n"
    append deck "cdivider divider_clock 0 20f\n"
    append deck "xdummy2 s2p s2n vddbuffer 0 div_buffer_dummy\n"
    append deck "xdummy3 s3p s3n vddbuffer 0 div_buffer_dummy\n"

    # start-up kick: the balanced operating point never leaves by itself in a noiseless run
    append deck ".ic v(s1p)=[expr {$vdd - 0.2}] v(s1n)=[expr {$vdd - 0.7}]\n"
    append deck ".option method=trap reltol=5e-4\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "save v(s1p) v(s1n) i(vring)\n"
    append deck "tran 5p $stop 0 20p\n"
    append deck "wrdata $dir/vco_$name.data v(s1p) v(s1n) i(vring)\n"
    append deck ".endc\n.end\n"
    return $deck
}

proc run_staircase {corner segments edge name} {
    set dir [dict get $corner dir]
    file delete -force $dir/vco_$name.data
    spice::write_file $dir/vco_$name.cir [bench_deck $corner $segments $edge $name]
    set seconds [spice::run $dir/vco_$name.cir $dir/vco_$name.log]
    lassign [measure::read_columns $dir/vco_$name.data 4] times positive negative current
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    return [list $seconds $times $positive $difference $current]
}

# frequency, common mode and single-ended swing of s1p in each measured window
proc evaluate {run segments {estimator measure::frequency}} {
    lassign $run seconds times positive difference current
    set results {}
    foreach segment $segments {
        lassign $segment band fine start from to
        set frequency [$estimator $times $difference 0.0 $from $to]
        set low Inf
        set high -Inf
        foreach time $times value $positive {
            if {$time >= $from && $time <= $to} {
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            }
        }
        lappend results [list $band $fine $frequency [expr {($high + $low) / 2}] [expr {$high - $low}] $from $to]
    }
    return $results
}

# every band at fine 0 going down in frequency, then at fine 255 coming back
# a full-scale fine change, or a band change that flips four bits or more, kicks the
# varactor rails, which recover over some 10 ns, so those steps get a sweep's settling time
proc band_step_settle {from to} {
    global band_settle sweep_settle
    set flipped [expr {$from ^ $to}]
    set count 0
    while {$flipped} {
        incr count [expr {$flipped & 1}]
        set flipped [expr {$flipped >> 1}]
    }
    return [expr {$count >= 4 ? $sweep_settle : $band_settle}]
}

set segments {}
for {set band 0} {$band < 64} {incr band} {
    set window [expr {max($window_min, $window_periods * [period_estimate $band])}]
    add_segment segments $band 0 [expr {$band ? [band_step_settle [expr {$band - 1}] $band] : $sweep_settle}] $window
}
for {set band 63} {$band >= 0} {incr band -1} {
    set window [expr {max($window_min, $window_periods * [period_estimate $band])}]
    add_segment segments $band 255 [expr {$band < 63 ? [band_step_settle [expr {$band + 1}] $band] : $sweep_settle}] $window
}
set run [run_staircase $corner $segments $edge bands]
set cpu [lindex $run 0]
set measured [dict create]
foreach result [evaluate $run $segments] {
    lassign $result band fine frequency cm swing
    dict set measured $band $fine [list $frequency $cm $swing]
}
set table {}
for {set band 0} {$band < 64} {incr band} {
    lassign [dict get $measured $band 0] f_low cm_low swing_low
    lassign [dict get $measured $band 255] f_high cm_high swing_high
    lappend table [list $band $f_low $f_high $cm_low $swing_low $cm_high $swing_high]
}

set channel [open $dir/vco_band_table.txt w]
puts $channel "# corner [dict get $corner corner], schematic with wire estimates"
puts $channel "# band fmin_mhz fmax_mhz cm_v swing_v (fine 0) cm_v swing_v (fine 255)"
foreach row $table {
    lassign $row band f_low f_high cm_low swing_low cm_high swing_high
    puts $channel [format "%2d %9.2f %9.2f %6.3f %6.3f %6.3f %6.3f" $band [expr {$f_low / 1e6}] [expr {$f_high / 1e6}] \
        $cm_low $swing_low $cm_high $swing_high]
}
close $channel

# chosen bands: the fastest band that holds 800 MHz and the slowest that holds 400 MHz
set band800 {}
set band400 {}
foreach row $table {
    lassign $row band f_low f_high
    if {$f_high < $f_low} {
        error "band $band: fine code raises frequency the wrong way ($f_low to $f_high)"
    }
    if {$band800 eq {} && $f_low <= 800e6 && $f_high >= 800e6} {
        set band800 $band
    }
    if {$f_low <= 400e6 && $f_high >= 400e6} {
        set band400 $band
    }
}
if {$band800 eq {} || $band400 eq {}} {
    error "no band holds [expr {$band800 eq {} ? 800 : 400}] MHz"
}

# fine sweep: every binary transition at the bottom and top thermometer counts, and every
# thermometer carry; binary and thermometer units sit on separate control lines, so this
# set holds every step of the array whose size can differ from its neighbours
# each code waits three time constants of the varactor rails, which a carry kicks hardest,
# and is read over whole pairs of periods, since the ring's period alternates slightly
set fine_settle 8e-9
set fine_window_min 6e-9
set fine_window_periods 4.0
set codes {}
for {set code 0} {$code <= 16} {incr code} { lappend codes $code }
for {set group 2} {$group <= 14} {incr group} { lappend codes [expr {16 * $group - 1}] [expr {16 * $group}] }
for {set code 239} {$code <= 255} {incr code} { lappend codes $code }

set fine_segments {}
foreach band [list $band800 $band400] {
    set window [expr {max($fine_window_min, $fine_window_periods * [period_estimate $band])}]
    set first 1
    foreach code $codes {
        add_segment fine_segments $band $code [expr {$first ? $sweep_settle : $fine_settle}] $window
        set first 0
    }
}
set fine_run [run_staircase $corner $fine_segments $edge fine]
set cpu [expr {$cpu + [lindex $fine_run 0]}]
set fine_results [evaluate $fine_run $fine_segments measure::frequency_even]

set step_max 0.0
set monotonic 1
set sweeps [dict create]
foreach result $fine_results {
    lassign $result band code frequency
    dict lappend sweeps $band [list $code $frequency]
}
dict for {band points} $sweeps {
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        lassign $earlier code_a f_a
        lassign $later code_b f_b
        if {$code_b != $code_a + 1} {
            continue
        }
        set step [expr {$f_b - $f_a}]
        if {$step <= 0} {
            set monotonic 0
        }
        set step_max [expr {max($step_max, abs($step))}]
    }
}

# the fine code for 800 MHz, interpolated between measured codes, and the local gain
set fine800 {}
set points [dict get $sweeps $band800]
foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
    lassign $earlier code_a f_a
    lassign $later code_b f_b
    if {$fine800 eq {} && $f_a <= 800e6 && $f_b >= 800e6} {
        set fine800 [expr {$code_a + ($code_b - $code_a) * (800e6 - $f_a) / ($f_b - $f_a)}]
        set kvco800 [expr {($f_b - $f_a) / ($code_b - $code_a)}]
        set code_near [expr {(800e6 - $f_a) < ($f_b - 800e6) ? $code_a : $code_b}]
    }
}
if {$fine800 eq {}} {
    error "band $band800 sweep does not reach 800 MHz"
}

# ring power, common mode and swing in the window nearest 800 MHz
foreach result $fine_results segment $fine_segments {
    lassign $result band code frequency cm swing from to
    if {$band == $band800 && $code == $code_near} {
        lassign $fine_run seconds times positive difference current
        set power [measure::average_power $times $current $vdd $from $to]
        set cm800 $cm
        set swing800 $swing
    }
}

# overlap over the adjacent pairs from band800 to band400
set held {}
foreach row $table {
    lassign $row band f_low f_high
    if {$band >= $band800 && $band <= $band400} {
        lappend held [list $f_low $f_high]
    }
}
lassign [measure::overlap_worst $held] overlap worst

set f_all {}
foreach row $table {
    lappend f_all [lindex $row 1] [lindex $row 2]
}
set f_all [lsort -real $f_all]

spice::figure fmin_mhz [expr {[lindex $f_all 0] / 1e6}]
spice::figure fmax_mhz [expr {[lindex $f_all end] / 1e6}]
spice::figure overlap_min_pct $overlap
spice::figure fine_step_max_khz [expr {$step_max / 1e3}]
spice::figure fine_monotonic $monotonic %d
spice::figure band800 $band800 %d
spice::figure band400 $band400 %d
spice::figure fine800 $fine800 %.1f
spice::figure kvco800_khz_per_lsb [expr {$kvco800 / 1e3}]
spice::figure overlap_worst_band [expr {$band800 + $worst}] %d
spice::figure ring_power_mw [expr {$power * 1e3}]
spice::figure cm800_v $cm800 %.3f
spice::figure swing800_v $swing800 %.3f
dict for {band points} $sweeps {
    set range [expr {[lindex $points end 1] - [lindex $points 0 1]}]
    spice::figure [format band%02d_fine_range_pct $band] [expr {100 * $range / [lindex $points 0 1]}]
}
foreach row $table {
    lassign $row band f_low f_high cm_low swing_low cm_high swing_high
    spice::figure [format band_%02d_lo_mhz $band] [expr {$f_low / 1e6}] %.2f
    spice::figure [format band_%02d_hi_mhz $band] [expr {$f_high / 1e6}] %.2f
}
foreach band {0 63} {
    lassign [lindex $table $band] band f_low f_high cm_low swing_low cm_high swing_high
    spice::figure [format cm_band%02d_v $band] $cm_low %.3f
    spice::figure [format swing_band%02d_v $band] $swing_low %.3f
}
spice::figure simulation_seconds $cpu %.0f
