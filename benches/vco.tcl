source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib vco_measure.tcl]

set corner [spice::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
file mkdir $dir

# staircase timing
# band windows hold four fine-0 periods of the typical band table (280 MHz to 1.3 GHz)
# until this corner's extremes are read, then of their fit
set edge 200e-12
set band_settle 5e-9
set band_flip_settle 3e-9
set sweep_settle 20e-9
set window_min 4e-9
set window_periods 4.0
set band_fit [list 280e6 [expr {log(4.64) / 63.0}]]

proc band_period {band} {
    global band_fit
    return [expr {1.0 / [vco_measure::fit_frequency $band_fit $band]}]
}

proc bits {value width} {
    set result {}
    for {set k 0} {$k < $width} {incr k} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

# control levels in port order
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

# segment {band fine start measure_from end}
proc add_segment {segments_var band fine settle window} {
    upvar $segments_var segments
    set start [expr {[llength $segments] ? [lindex $segments end 4] : 0.0}]
    lappend segments [list $band $fine $start [expr {$start + $settle}] [expr {$start + $settle + $window}]]
}

# pwl control sources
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

# staircase deck
proc bench_deck {corner segments edge name max_step vectors options {supplies {}}} {
    set vdd [dict get $corner vdd]
    set dir [dict get $corner dir]
    set stop [lindex $segments end 4]
    set ports "s1p s1n s2p s2n s3p s3n [join [control_names] { }] vf0 vf4 vf6 vf10 vf12 vf16"
    set deck "vco bench $name\n"
    append deck ".include [dict get $corner header]\n"
    append deck ".include [dict get $corner netlist]\n"

    # own supply for ring power
    foreach {source node} {vring vdda vbias vddbias vbuffer vddbuffer} {
        if {[dict exists $supplies $source]} {
            append deck "$source $node 0 pwl([join [dict get $supplies $source] { }])\n"
        } else {
            append deck "$source $node 0 $vdd\n"
        }
    }
    # a current into vk, an open circuit wherever it is zero
    if {[dict exists $supplies ivk]} {
        append deck "ivk 0 xring.vk pwl([join [dict get $supplies ivk] { }])\n"
    }
    append deck "xring $ports vdda 0 ring\n"
    append deck "xbias vf0 vf4 vf6 vf10 vf12 vf16 vddbias 0 var_bias\n"
    append deck "xbufbias nbias vddbuffer 0 buffer_bias\n"
    append deck [control_sources $segments $vdd $edge]

    # ring loads of the top
    foreach pair {{s1p s1n} {s2p s2n} {s3p s3n} {s1n s1p} {s2n s2p} {s3n s3p}} phase {0 1 2 3 4 5} {
        append deck "xphase$phase $pair phase$phase nbias vddbuffer 0 phase_buffer\n"
        append deck "cphase$phase phase$phase 0 218f\n"
    }
    append deck "xdivider_buffer s1p s1n divider_clock nbias vddbuffer 0 div_buffer\n"
    append deck "cdivider divider_clock 0 20f\n"
    append deck "xdummy2 s2p s2n nbias vddbuffer 0 div_buffer_dummy\n"
    append deck "xdummy3 s3p s3n nbias vddbuffer 0 div_buffer_dummy\n"

    # kick the ring, which never leaves its balanced operating point in a noiseless run
    append deck ".ic v(s1p)=[expr {$vdd - 0.2}] v(s1n)=[expr {$vdd - 0.7}]\n"
    # no device bypass, which read the 800 MHz band 2.7 MHz low with uneven steps
    append deck ".option method=trap klu $options\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "save [join $vectors { }] v(vf0) v(vf4) v(vf6) v(vf10) v(vf12) v(vf16)\n"
    append deck "tran 5p $stop 0 $max_step\n"
    foreach tap {vf0 vf4 vf6 vf10 vf12 vf16} {
        append deck "meas tran tap_$tap find v($tap) at=[expr {$stop - 1e-10}]\n"
    }
    append deck "wrdata $dir/vco_$name.data [join $vectors { }]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# one staircase run
# extra vectors come back as a dict after the ring's own
proc run_staircase {corner segments edge name max_step {current 0} {options {}} {extra {}} {supplies {}}} {
    set dir [dict get $corner dir]
    set vectors {v(s1p) v(s1n)}
    if {$current} {
        lappend vectors i(vring)
    }
    lappend vectors {*}$extra
    file delete -force $dir/vco_$name.data
    spice::write_file $dir/vco_$name.cir [bench_deck $corner $segments $edge $name $max_step $vectors $options $supplies]
    set seconds [spice::run $dir/vco_$name.cir $dir/vco_$name.log]
    set columns [measure::read_columns $dir/vco_$name.data [expr {[llength $vectors] + 1}]]
    set columns [lassign $columns times positive negative]
    set wanted $current
    set current {}
    if {$wanted} {
        set columns [lassign $columns current]
    }
    set others [dict create]
    foreach vector $extra values $columns {
        dict set others $vector $values
    }
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    return [list $seconds $times $positive $difference $current $others]
}

# frequency, common mode, swing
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

# a band change of four bits or more kicks the varactor rails through the common mode,
# so it waits 3 ns a flipped bit
proc band_step_settle {from to} {
    global band_settle band_flip_settle
    set flipped [expr {$from ^ $to}]
    set count 0
    while {$flipped} {
        incr count [expr {$flipped & 1}]
        set flipped [expr {$flipped >> 1}]
    }
    return [expr {$count >= 4 ? $count * $band_flip_settle : $band_settle}]
}

# the middle bands run up to a fifth slower than the log-linear fit of the extremes
proc band_window {band} {
    global window_min window_periods
    return [expr {max($window_min, 1.25 * $window_periods * [band_period $band])}]
}

# fine 0 out, 255 back
# the turn to fine 255 kicks the rails hardest and waits a whole sweep's settle,
# since 12 ns read its band 0.1 MHz low
proc band_segments {bands} {
    global sweep_settle
    set segments {}
    set previous {}
    foreach band $bands {
        set settle [expr {$previous eq {} ? $sweep_settle : [band_step_settle $previous $band]}]
        add_segment segments $band 0 $settle [band_window $band]
        set previous $band
    }
    set previous {}
    foreach band [lreverse $bands] {
        set settle [expr {$previous eq {} ? $sweep_settle : [band_step_settle $previous $band]}]
        add_segment segments $band 255 $settle [band_window $band]
        set previous $band
    }
    return $segments
}

# band table rows
proc read_bands {table_var segments name max_step {extra {}} {run_var {}}} {
    upvar $table_var table
    global corner edge
    set run [run_staircase $corner $segments $edge $name $max_step 0 {} $extra]
    if {$run_var ne {}} {
        upvar $run_var kept
        set kept [list $run $segments]
    }
    foreach result [evaluate $run $segments] {
        lassign $result band fine frequency cm swing
        dict set readings $band $fine [list $frequency $cm $swing]
    }
    dict for {band fines} $readings {
        set row [lrepeat 6 {}]
        if {[dict exists $table $band]} {
            set row [dict get $table $band]
        }
        dict for {fine reading} $fines {
            lassign $reading frequency cm swing
            set offset [expr {$fine ? 1 : 0}]
            lset row $offset $frequency
            lset row [expr {2 + 2 * $offset}] $cm
            lset row [expr {3 + 2 * $offset}] $swing
        }
        dict set table $band $row
    }
    return [lindex $run 0]
}

# bottom plates of stage 1's band bank
set plates [concat [lmap bit {0 1 2 3 4 5} {format v(xring.x1.ap%d) $bit}] [lmap bit {0 1 2 3 4 5} {format v(xring.x1.an%d) $bit}]]

# VCO_TABLE=full reads every band, sign-off the extremes and the bands near 400 and 800 MHz
set full_table [expr {[info exists env(VCO_TABLE)] && $env(VCO_TABLE) eq "full"}]
if {[info exists env(VCO_TABLE)] && !$full_table} {
    error "VCO_TABLE is \"$env(VCO_TABLE)\", expected full or unset"
}
# the extremes keep the original bench's 20 ps step, other runs take 50 steps a period
# of their fastest band
set band_max_step 20e-12
set steps_per_period 50
set table [dict create]
set wall 0.0
if {$full_table} {
    set all {}
    for {set band 0} {$band < 64} {incr band} { lappend all $band }
    set wall [read_bands table [band_segments $all] bands $band_max_step $plates plate_run]
} else {
    # extremes, then predicted range
    set segments {}
    add_segment segments 0 255 $sweep_settle [band_window 0]
    add_segment segments 63 0 $sweep_settle [band_window 63]
    set wall [read_bands table $segments ends $band_max_step $plates plate_run]
    set f_top [lindex [dict get $table 0] 1]
    set f_bottom [lindex [dict get $table 63] 0]

    # a band holds 400 MHz down to a fine-0 frequency 5 % below it
    set band_fit [vco_measure::band_fit $f_top $f_bottom]
    set slope [lindex $band_fit 1]
    set predicted800 [vco_measure::fit_band $band_fit 800e6]
    set predicted400 [vco_measure::fit_band $band_fit [expr {400e6 / 1.05}]]
    set first [expr {max(0, int(floor($predicted800)) - 3)}]
    set last [expr {min(63, int(ceil($predicted400)) + 3)}]

    # runs of up to ten bands
    set count [expr {$last - $first + 1}]
    set size [expr {int(ceil($count / ceil($count / 10.0)))}]
    set chunk 0
    for {set start $first} {$start <= $last} {incr start $size} {
        set range {}
        for {set band $start} {$band <= min($last, $start + $size - 1)} {incr band} { lappend range $band }
        set max_step [expr {1.0 / ($steps_per_period * $f_top * exp(-$slope * $start))}]
        set wall [expr {$wall + [read_bands table [band_segments $range] bands[incr chunk] $max_step]}]
    }

    # widen until two bands on each side miss the frequency, because the table rises by
    # up to a band step at some band carries
    set extension 0
    while 1 {
        lassign [vco_measure::bands_chosen $table $first $last] band800 band400
        set more {}
        if {$first > 0 && ($band800 eq {} || $band800 - $first < 2)} {
            for {set band [expr {max(0, $first - 4)}]} {$band < $first} {incr band} { lappend more $band }
            set first [expr {max(0, $first - 4)}]
        }
        if {$last < 63 && ($band400 eq {} || $last - $band400 < 2)} {
            for {set band [expr {$last + 1}]} {$band <= min(63, $last + 4)} {incr band} { lappend more $band }
            set last [expr {min(63, $last + 4)}]
        }
        if {![llength $more]} {
            break
        }
        incr extension
        set more_max_step [expr {1.0 / ($steps_per_period * $f_top * exp(-$slope * [lindex $more 0]))}]
        set wall [expr {$wall + [read_bands table [band_segments $more] bands_more$extension $more_max_step]}]
    }
}

# varactor taps at the end of the first run
set taps {}
foreach tap {vf0 vf4 vf6 vf10 vf12 vf16} {
    lappend taps $tap [spice::measured $dir/vco_[expr {$full_table ? "bands" : "ends"}].log tap_$tap]
}

# band table file
set channel [open $dir/vco_band_table.txt w]
puts $channel "# corner [dict get $corner corner], schematic with wire estimates"
puts $channel "# band fmin_mhz fmax_mhz cm_v swing_v (fine 0) cm_v swing_v (fine 255)"
foreach band [lsort -integer [dict keys $table]] {
    set row [dict get $table $band]
    set cells [list [format %2d $band]]
    foreach value $row scale {1e-6 1e-6 1 1 1 1} width {9.2f 9.2f 6.3f 6.3f 6.3f 6.3f} {
        lappend cells [expr {$value eq {} ? [format %[string range $width 0 0]s -] : [format %$width [expr {$value * $scale}]]}]
    }
    puts $channel [join $cells { }]
}
close $channel

# fine direction and chosen bands
foreach band [dict keys $table] {
    lassign [dict get $table $band] f_low f_high
    if {$f_low ne {} && $f_high ne {} && $f_high < $f_low} {
        error "band $band: fine code raises frequency the wrong way ($f_low to $f_high)"
    }
}
if {$full_table} {
    lassign [vco_measure::bands_chosen $table 0 63] band800 band400
}
if {$band800 eq {} || $band400 eq {}} {
    error "no band holds [expr {$band800 eq {} ? 800 : 400}] MHz"
}

# band steps over the bands holding 400 to 800 MHz
lassign [vco_measure::band_steps $table $band800 $band400] step_least step_least_band step_greatest step_greatest_band

# plate extremes
# every plate off in band 0, then every bit turning on
proc plate_extremes {run segments from} {
    global plates
    lassign $run - times - - - others
    set low Inf
    set high -Inf
    foreach plate $plates {
        if {![dict exists $others $plate]} {
            error "plate $plate was not saved"
        }
        lassign [vco_measure::extremes $times [dict get $others $plate] $from [lindex $segments end 4]] least greatest
        set low [expr {min($low, $least)}]
        set high [expr {max($high, $greatest)}]
    }
    return [list $low $high]
}
lassign $plate_run run segments
lassign [plate_extremes $run $segments [lindex $segments 0 3]] plate_low plate_high

# every distinct fine step
set fine_window_min 6e-9
set fine_window_periods 4.0
set codes {}
for {set code 0} {$code <= 16} {incr code} { lappend codes $code }
for {set group 2} {$group <= 14} {incr group} { lappend codes [expr {16 * $group - 1}] [expr {16 * $group}] }
for {set code 239} {$code <= 255} {incr code} { lappend codes $code }

# jumps and carries wait 8 ns, because a jump still lags about 1.5 % of its 15 codes
# then and the carry read next is compared against that lag
set fine_settle 8e-9
set fine_step_settle 4e-9

# fine staircase segments
proc fine_segments {band codes f_slowest} {
    global fine_window_min fine_window_periods sweep_settle fine_settle fine_step_settle
    set window [expr {max($fine_window_min, $fine_window_periods / $f_slowest)}]
    set segments {}
    set previous {}
    foreach code $codes {
        if {$previous eq {}} {
            set settle $sweep_settle
        } else {
            set settle [vco_measure::fine_settle $previous $code $fine_step_settle $fine_settle]
        }
        add_segment segments $band $code $settle $window
        set previous $code
    }
    return $segments
}

# reltol is tightened, because the default read the 800 MHz band's binary steps up to
# 18 kHz off, against 10 kHz of margin at ss
set fine_options reltol=5e-4
set fine_results {}
set fine_segments {}
foreach band [list $band800 $band400] name {fine800 fine400} current {1 0} {
    lassign [dict get $table $band] f_low f_high
    set segments [fine_segments $band $codes $f_low]
    set max_step [expr {1.0 / ($steps_per_period * $f_high)}]
    set run [run_staircase $corner $segments $edge $name $max_step $current $fine_options]
    set wall [expr {$wall + [lindex $run 0]}]
    set results [evaluate $run $segments measure::frequency_even]
    lappend fine_results {*}$results
    lappend fine_segments {*}$segments

    # keep the 800 MHz run
    if {$current} {
        set run800 $run
        set results800 $results
        set segments800 $segments
    }
}

# fine codes file
set channel [open $dir/vco_fine_codes.txt w]
puts $channel "# corner [dict get $corner corner], schematic with wire estimates"
puts $channel "# band code f_mhz"
foreach result $fine_results {
    lassign $result band code frequency
    puts $channel [format "%2d %3d %.6f" $band $code [expr {$frequency / 1e6}]]
}
close $channel

set sweeps [dict create]
foreach result $fine_results {
    lassign $result band code frequency
    dict lappend sweeps $band [list $code $frequency]
}
lassign [vco_measure::fine_steps $sweeps] step_max monotonic

# fine code at 800 MHz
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

# power at the nearest code
foreach result $results800 {
    lassign $result band code frequency cm swing from to
    if {$code == $code_near} {
        lassign $run800 seconds times positive difference current
        set power [measure::average_power $times $current $vdd $from $to]
        set cm800 $cm
        set swing800 $swing
    }
}

# overlap from band800 to band400
set held {}
for {set band $band800} {$band <= $band400} {incr band} {
    lappend held [lrange [dict get $table $band] 0 1]
}
lassign [measure::overlap_worst $held] overlap worst

# hops across the carries
# bit 5's carry, every bit-4 carry and a bit-0 step inside the bands holding 400 to 800 MHz,
# each way, with the fine code moved by the pitch on the same edge as the logic moves it
set hop_pairs {}
foreach band {15 30 31 47} {
    if {$band >= $band800 && $band + 1 <= $band400} {
        lappend hop_pairs $band
    }
}
foreach {band name} {31 "bit-5 carry" 30 "bit-0 step"} {
    if {$band ni $hop_pairs} {
        error "the $name from band $band lies outside bands $band800 to $band400"
    }
}
if {15 ni $hop_pairs && 47 ni $hop_pairs} {
    error "no bit-4 carry lies inside bands $band800 to $band400"
}

# the first hop waits for var_bias and the plates, later pairs for the code change, and
# the pairs run in band order so that bit 5 changes only between the last two
set hop_first_settle 60e-9
set hop_settle 30e-9
set hop_window 40e-9
set hop_reference 12e-9
set segments {}
set hops {}
foreach band $hop_pairs {
    lassign [vco_measure::hop_codes $table $band] code_fast code_slow
    set slow [expr {$band + 1}]
    add_segment segments $band $code_fast [expr {[llength $segments] ? $hop_settle : $hop_first_settle}] 0
    add_segment segments $slow $code_slow [expr {$hop_window + $hop_reference}] 0
    lappend hops [list $band $code_fast $slow $code_slow [lindex $segments end 2]]
    add_segment segments $band $code_fast [expr {$hop_window + $hop_reference}] 0
    lappend hops [list $slow $code_slow $band $code_fast [lindex $segments end 2]]
}
set f_fastest [lindex [dict get $table [tcl::mathfunc::min {*}$hop_pairs]] 1]
set run [run_staircase $corner $segments $edge hops [expr {1.0 / ($steps_per_period * $f_fastest)}] 0 \
    $fine_options [concat $plates {v(phase0)}]]
set wall [expr {$wall + [lindex $run 0]}]
lassign $run - times - difference - others
set edges [measure::crossings $times $difference 0.0 rise]
set phase_edges [measure::crossings $times [dict get $others v(phase0)] [expr {$vdd / 2}] rise]

set channel [open $dir/vco_hops.txt w]
puts $channel "# corner [dict get $corner corner], schematic with wire estimates"
puts $channel "# from_band from_code to_band to_code hop_ns f_before_mhz f_after_mhz error_ps period_step_ps"
set hop_worst 0.0
set period_worst 0.0
foreach hop $hops {
    lassign $hop band_a code_a band_b code_b start
    set moment [expr {$start + $edge / 2}]
    set error [vco_measure::hop_error $edges $moment $hop_window $hop_reference]
    set before [measure::frequency $times $difference 0.0 [expr {$moment - $hop_settle}] $moment]
    set after [measure::frequency $times $difference 0.0 [expr {$moment + $hop_window}] \
        [expr {$moment + $hop_window + $hop_reference}]]
    # phase[0]'s periods over the same window, against its mean period in the dwell before
    set period_step [vco_measure::period_step $phase_edges $moment $hop_settle $hop_window]
    puts $channel [format "%2d %3d %2d %3d %7.2f %9.3f %9.3f %7.2f %7.2f" $band_a $code_a $band_b $code_b \
        [expr {$moment * 1e9}] [expr {$before / 1e6}] [expr {$after / 1e6}] [expr {$error * 1e12}] \
        [expr {$period_step * 1e12}]]
    spice::figure [format hop_%02d_%02d_ps $band_a $band_b] [expr {$error * 1e12}] %.2f
    spice::figure [format hop_period_%02d_%02d_ps $band_a $band_b] [expr {$period_step * 1e12}] %.2f
    if {abs($error) > abs($hop_worst)} {
        set hop_worst $error
    }
    if {abs($period_step) > abs($period_worst)} {
        set period_worst $period_step
    }
}
close $channel
lassign [plate_extremes $run $segments [lindex $hops 0 4]] low high
set plate_low [expr {min($plate_low, $low)}]
set plate_high [expr {max($plate_high, $high)}]

# supply pushing
# vk alone moved by a current from the bench, then each supply 50 mV up in turn, at the 800 MHz
# code with the phase[0] buffer's delay, at tt and at every corner of the full table
if {[dict get $corner corner] eq "tt" || $full_table} {
    set push_step 0.05
    set push_settle 10e-9
    set push_window 10e-9
    # about 38 mV on the first divider, near the move the supply gives, because the ring's
    # frequency bends upwards with vk. The slope takes the move read in the run.
    set vk_current 50e-6
    set vk_least 1e-3
    # vk creeps for about 5 ns after a step while the plates follow it through their keepers,
    # so the vk segment and the one after it wait longer. The vk segment comes before the
    # supplies, because var_bias's supply leaves a slower tail.
    set vk_settle 20e-9
    set segments {}
    add_segment segments $band800 $code_near 60e-9 $push_window
    set supplies [dict create]
    foreach source {ivk vring vbuffer vbias} settle [list $vk_settle $vk_settle $push_settle $push_settle] {
        add_segment segments $band800 $code_near $settle $push_window
        lassign [lindex $segments end] - - start - end
        if {$source eq "ivk"} {
            set low 0.0
            set high $vk_current
        } else {
            set low $vdd
            set high [expr {$vdd + $push_step}]
        }
        dict set supplies $source [list 0 $low $start $low [expr {$start + $edge}] $high \
            $end $high [expr {$end + $edge}] $low]
    }
    lassign [dict get $table $band800] - f_high
    set run [run_staircase $corner $segments $edge push [expr {1.0 / ($steps_per_period * $f_high)}] 0 \
        $fine_options {v(phase0) v(xring.vk)} $supplies]
    set wall [expr {$wall + [lindex $run 0]}]
    lassign $run - times - difference - others
    set ring_edges [measure::crossings $times $difference 0.0 rise]
    set pushed {}
    foreach segment $segments source {nominal ivk vring vbuffer vbias} {
        lassign $segment - - - from to
        set level [expr {($source eq "vbuffer" ? $vdd + $push_step : $vdd) / 2}]
        set phase_edges [measure::crossings $times [dict get $others v(phase0)] $level rise]
        lappend pushed $source [list [measure::frequency_even $times $difference 0.0 $from $to] \
            [vco_measure::edge_delay $ring_edges $phase_edges $from $to] \
            [vco_measure::window_mean $times [dict get $others v(xring.vk)] $from $to]]
    }
    lassign [dict get $pushed nominal] f_nominal delay_nominal vk_nominal
    spice::figure phase0_delay_ps [expr {$delay_nominal * 1e12}] %.2f
    foreach source {vring vbuffer vbias} name {ring buffer bias} {
        lassign [dict get $pushed $source] frequency delay
        spice::figure push_${name}_mhz_per_v [expr {($frequency - $f_nominal) / $push_step / 1e6}] %.2f
        spice::figure push_${name}_delay_ps_per_v [expr {($delay - $delay_nominal) / $push_step * 1e12}] %.2f
    }

    # ring pushing through vk
    set readings {}
    foreach source {nominal vring ivk} {
        lassign [dict get $pushed $source] frequency - vk
        lappend readings [list $frequency $vk]
    }
    lassign [vco_measure::vk_pushing {*}$readings $push_step $vk_least] vk_slope vk_ratio - vk_through vk_share
    spice::figure vk_v $vk_nominal %.4f
    spice::figure vk_move_mv [expr {([lindex $readings 2 1] - $vk_nominal) * 1e3}] %.2f
    spice::figure vk_mhz_per_v [expr {$vk_slope / 1e6}] %.2f
    spice::figure vk_supply_ratio $vk_ratio %.4f
    spice::figure push_ring_vk_mhz_per_v [expr {$vk_through / 1e6}] %.2f
    spice::figure push_ring_vk_share_pct $vk_share %.1f
}

# frequency span
set f_all {}
dict for {band row} $table {
    foreach value [lrange $row 0 1] {
        if {$value ne {}} {
            lappend f_all $value
        }
    }
}
set f_all [lsort -real $f_all]

# figures
spice::figure fmin_mhz [expr {[lindex $f_all 0] / 1e6}]
spice::figure fmax_mhz [expr {[lindex $f_all end] / 1e6}]
spice::figure overlap_min_pct $overlap
spice::figure band_step_min_codes $step_least %.1f
spice::figure band_step_min_band $step_least_band %d
spice::figure band_step_max_codes $step_greatest %.1f
spice::figure band_step_max_band $step_greatest_band %d
spice::figure hop_error_ps [expr {abs($hop_worst) * 1e12}] %.2f
spice::figure hop_period_step_ps [expr {abs($period_worst) * 1e12}] %.2f
spice::figure plate_low_v $plate_low %.3f
spice::figure plate_high_v $plate_high %.3f
spice::figure plate_beyond_rail_v [expr {max(0.0, -$plate_low, $plate_high - $vdd)}] %.3f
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
foreach band [lsort -integer [dict keys $table]] {
    lassign [dict get $table $band] f_low f_high
    if {$f_low ne {}} {
        spice::figure [format band_%02d_lo_mhz $band] [expr {$f_low / 1e6}] %.2f
    }
    if {$f_high ne {}} {
        spice::figure [format band_%02d_hi_mhz $band] [expr {$f_high / 1e6}] %.2f
    }
}
foreach band {0 63} fine {255 0} {
    lassign [dict get $table $band] f_low f_high cm_low swing_low cm_high swing_high
    spice::figure [format cm_band%02d_v $band] [expr {$fine ? $cm_high : $cm_low}] %.3f
    spice::figure [format swing_band%02d_v $band] [expr {$fine ? $swing_high : $swing_low}] %.3f
}
foreach {tap volts} $taps {
    spice::figure ${tap}_v $volts %.4f
}
spice::figure wall_seconds $wall %.0f
spice::figure cpu_seconds [spice::child_cpu_seconds] %.0f
