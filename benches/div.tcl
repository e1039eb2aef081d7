source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
file mkdir $dir

# fallback clock at 1.1 times the top band of each corner
set top_frequencies {tt 1.43e9 ss 1.2e9 ff 1.9e9}
if {![dict exists $top_frequencies [dict get $corner corner]]} {
    error "no top frequency for corner [dict get $corner corner]"
}
set source_frequency [dict get $top_frequencies [dict get $corner corner]]
set power_frequency 800e6
set power_ratio 16

set netlist_text [spice::read_file [dict get $corner netlist]]
set missing {}
foreach cell {ring var_bias div_buffer divider} {
    if {![regexp -line -- "^\\.subckt\\s+$cell\\s" $netlist_text]} {
        lappend missing $cell
    }
}
if {"divider" in $missing} {
    error "the netlist [dict get $corner netlist] holds no divider"
}
set from_ring [expr {[llength $missing] == 0}]
set phase_loads [regexp -line -- {^\.subckt\s+phase_buffer\s} $netlist_text]

# staircase timing
set ratios {8 9 10 11 12 13 14 15 16}
set periods 3
set control_edge 200e-12
set clock_edge 80e-12
set ring_settle 10e-9
set hold 4e-9
set ratio_change 1e-9

proc bits {value width} {
    set result {}
    for {set k 0} {$k < $width} {incr k} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

# segments are {ratio start_rise start_fall end}
proc staircase {ratios periods first period} {
    set segments {}
    set time $first
    foreach ratio $ratios {
        set fall [expr {$time + $::hold}]
        set end [expr {$fall + ($periods + 1.5) * $ratio * $period}]
        lappend segments [list $ratio $time $fall $end]
        set time $end
    }
    return $segments
}

# n0..n4 and start, each a pwl source behind 1 kohm
proc control_sources {segments vdd edge} {
    set first [lindex $segments 0]
    set previous [bits [lindex $first 0] 5]
    set lines {}
    foreach level $previous {
        lappend lines [list 0 [expr {$level * $vdd}]]
    }
    set start [list 0 $vdd]
    set index 0
    foreach segment $segments {
        lassign $segment ratio rise fall
        if {$index > 0} {
            lappend start $rise 0 [expr {$rise + $edge}] $vdd
        }
        set change [expr {$rise + $::ratio_change}]
        set levels [bits $ratio 5]
        for {set k 0} {$k < 5} {incr k} {
            set old [lindex $previous $k]
            set new [lindex $levels $k]
            if {$old != $new} {
                set line [lindex $lines $k]
                lappend line $change [expr {$old * $vdd}] [expr {$change + $edge}] [expr {$new * $vdd}]
                lset lines $k $line
            }
        }
        lappend start $fall $vdd [expr {$fall + $edge}] 0
        set previous $levels
        incr index
    }
    set text ""
    for {set k 0} {$k < 5} {incr k} {
        append text "vn$k n${k}_s 0 pwl([join [lindex $lines $k] { }])\n"
        append text "rn$k n${k}_s n$k 1k\n"
    }
    append text "vstart start_s 0 pwl([join $start { }])\n"
    append text "rstart start_s start 1k\n"
    return $text
}

proc deck_head {corner title} {
    set text "$title\n"
    append text ".include [dict get $corner header]\n"
    append text ".include [dict get $corner netlist]\n"
    append text ".include [spice::cell_library]\n"
    return $text
}

# detector flip-flop clocks, a logic clock input and route, as the next stage sees them
proc output_load {supply} {
    set text "xpfd1 out 0 $supply 0 0 $supply $supply pfd_q1 sky130_fd_sc_hd__dfrtp_1\n"
    append text "xpfd2 out 0 $supply 0 0 $supply $supply pfd_q2 sky130_fd_sc_hd__dfrtp_1\n"
    append text "xlogic out 0 0 $supply $supply logic_clock sky130_fd_sc_hd__clkbuf_1\n"
    append text "cwout out 0 30f\n"
    return $text
}

# ring at band 0 and fine code 255 behind the divider buffer, with every ring node loaded as in the top
proc ring_source {vdd} {
    set text "vdda vdda 0 $vdd\n"
    set ports "s1p s1n s2p s2n s3p s3n"
    for {set k 0} {$k < 6} {incr k} {
        append ports " band$k"
        append text "rband$k band$k 0 1k\n"
    }
    for {set k 0} {$k < 15} {incr k} {
        append ports " ft$k"
        append text "rft$k ft$k vdda 1k\n"
    }
    for {set k 0} {$k < 4} {incr k} {
        append ports " fb$k"
        append text "rfb$k fb$k vdda 1k\n"
    }
    append text "xring $ports vf0 vf1 vf2 vf4 vf8 vf16 vdda 0 ring\n"
    append text "xbias vf0 vf1 vf2 vf4 vf8 vf16 vdda 0 var_bias\n"
    if {$::phase_loads} {
        foreach pair {{s1p s1n} {s2p s2n} {s3p s3n} {s1n s1p} {s2n s2p} {s3n s3p}} phase {0 1 2 3 4 5} {
            append text "xphase$phase $pair phase$phase vdda 0 phase_buffer\n"
            for {set k 0} {$k < 4} {incr k} {
                append text "xphaseload${phase}_$k phase$phase 0 0 vdda vdda phase${phase}_$k sky130_fd_sc_hd__inv_2\n"
            }
            append text "cwphase$phase phase$phase 0 200f\n"
        }
    }
    append text "xdivider_buffer s1p s1n clk vdda 0 div_buffer\n"
    append text "xdummy2 s2p s2n vdda 0 div_buffer_dummy\n"
    append text "xdummy3 s3p s3n vdda 0 div_buffer_dummy\n"
    append text "cwclk clk 0 10f\n"

    # start-up kick: the balanced operating point never leaves by itself in a noiseless run
    append text ".ic v(s1p)=[expr {$vdd - 0.2}] v(s1n)=[expr {$vdd - 0.7}]\n"
    return $text
}

proc clock_source {vdd frequency edge} {
    set period [expr {1.0 / $frequency}]
    set text "vclock clk_s 0 pulse(0 $vdd 0 $edge $edge [expr {$period / 2 - $edge}] $period)\n"
    append text "rclock clk_s clk 50\n"
    return $text
}

# the dynamic flip-flop outputs float at the operating point; 1 Tohm on every node lets it converge at ff
proc control_block {save stop data} {
    set text ".option method=trap rshunt=1e12 klu\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "save $save\n"
    append text "tran 10p $stop 0 20p\n"
    append text "wrdata $data $save\n"
    append text ".endc\n.end\n"
    return $text
}

proc run_deck {name text columns} {
    set data $::dir/div_$name.data
    file delete -force $data
    spice::write_file $::dir/div_$name.cir [string map [list @DATA@ $data] $text]
    set seconds [spice::run $::dir/div_$name.cir $::dir/div_$name.log]
    return [list $seconds [measure::read_columns $data $columns]]
}

proc edges_inside {edges from to} {
    set result {}
    foreach edge $edges {
        if {$edge > $from && $edge <= $to} {
            lappend result $edge
        }
    }
    return $result
}

set run_seconds 0.0
puts "# corner [dict get $corner corner], schematic with wire estimates"

# ring frequency at the top band, to size the staircase
if {$from_ring} {
    set deck [deck_head $corner "divider bench, ring at its top band"]
    append deck [ring_source $vdd]
    append deck [control_block "v(clk)" 18n @DATA@]
    lassign [run_deck ring $deck 2] seconds columns
    set run_seconds [expr {$run_seconds + $seconds}]
    lassign $columns times clock
    set clock_frequency [measure::frequency $times $clock [expr {$vdd / 2}] 8e-9 18e-9]
    set first_start $ring_settle
    puts "# divider fed by the ring at band 0, fine code 255, through div_buffer"
} else {
    set clock_frequency $source_frequency
    set first_start 1e-9
    puts "# fallback: [join $missing {, }] missing, divider fed from a 50 ohm source with 80 ps edges at [format %.0f [expr {$source_frequency / 1e6}]] MHz"
}
if {$from_ring && !$phase_loads} {
    puts "# phase_buffer missing, ring nodes carry no phase-buffer load"
}

# staircase over every ratio
set segments [staircase $ratios $periods $first_start [expr {1.0 / $clock_frequency}]]
set stop [lindex $segments end 3]
set deck [deck_head $corner "divider bench, staircase over N"]
append deck "vddd vddd 0 $vdd\n"
append deck "xdivider clk n0 n1 n2 n3 n4 start out vddd 0 divider\n"
append deck [output_load vddd]
append deck [control_sources $segments $vdd $control_edge]
if {$from_ring} {
    append deck [ring_source $vdd]
} else {
    append deck [clock_source $vdd $source_frequency $clock_edge]
}
append deck [control_block "v(clk) v(out) v(start)" $stop @DATA@]
lassign [run_deck staircase $deck 4] seconds columns
set run_seconds [expr {$run_seconds + $seconds}]
lassign $columns times clock out start

set level [expr {$vdd / 2}]
set clock_edges [measure::crossings $times $clock $level rise]
set out_rises [measure::crossings $times $out $level rise]
set out_falls [measure::crossings $times $out $level fall]
set start_falls [measure::crossings $times $start $level fall]
set start_rises [measure::crossings $times $start $level rise]
if {[llength $start_falls] != [llength $ratios] || [llength $start_rises] != [llength $ratios] - 1} {
    error "start has [llength $start_falls] falls and [llength $start_rises] rises, expected [llength $ratios] and [expr {[llength $ratios] - 1}]"
}
set test_frequency [measure::frequency $times $clock $level $first_start $stop]
set clock_period [expr {1.0 / $test_frequency}]

# count clk cycles in every divided period
set miscounts 0
set leaks 0
set latency_offsets {}
foreach segment $segments fall $start_falls next_rise [concat $start_rises [list $stop]] previous_rise [concat [list {}] $start_rises] {
    set ratio [lindex $segment 0]
    if {$previous_rise ne {}} {
        set held [edges_inside $out_rises [expr {$previous_rise + 3 * $clock_period}] $fall]
        incr leaks [llength $held]
    }
    set divided [edges_inside $out_rises $fall $next_rise]
    set counts {}
    foreach earlier [lrange $divided 0 end-1] later [lrange $divided 1 end] {
        lappend counts [llength [edges_inside $clock_edges $earlier $later]]
    }
    set wrong 0
    foreach count $counts {
        if {$count != $ratio} {
            incr wrong
        }
    }
    incr wrong [expr {max(0, $periods - [llength $counts])}]
    incr miscounts $wrong
    if {[llength $divided]} {
        set latency [llength [edges_inside $clock_edges $fall [lindex $divided 0]]]
        lappend latency_offsets [expr {$latency - $ratio}]
        if {$ratio == 16} {
            set latency_16 $latency
            set latency_16_time [expr {[lindex $divided 0] - $fall}]
        }
    }
    set note ""
    if {[llength $divided]} {
        set next_edge [lindex [edges_inside $clock_edges $fall [expr {$fall + 2 * $clock_period}]] 0]
        set note [format ", first edge after %d clk edges, start fell %.0f ps before a clk edge" $latency [expr {($next_edge - $fall) * 1e12}]]
    }
    puts "# N = $ratio: periods of [join $counts { }] clk cycles$note"
}
spice::figure miscounts $miscounts %d
if {![info exists latency_16]} {
    error "no divided edge after the restart at N = 16"
}

# delay from the launching clk edge, and pulse width
set delays {}
set widths {}
foreach rise $out_rises {
    set launch [edges_inside $clock_edges [expr {$rise - $clock_period}] $rise]
    if {[llength $launch] == 1} {
        lappend delays [expr {$rise - [lindex $launch 0]}]
    }
    set fall [edges_inside $out_falls $rise [expr {$rise + 3 * $clock_period}]]
    if {[llength $fall]} {
        lappend widths [expr {[lindex $fall 0] - $rise}]
    }
}
if {[llength $delays] < 10 || [llength $widths] < 10} {
    error "only [llength $delays] delays and [llength $widths] pulse widths measured"
}
set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
set width [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]

# power at 800 MHz, N = 16, divider supply alone
set power_segments [list [list $power_ratio 0 2e-9 [expr {2e-9 + 3.2 * $power_ratio / $power_frequency}]]]
set deck [deck_head $corner "divider bench, power at 800 MHz"]
append deck "vdivider vddd 0 $vdd\n"
append deck "vload vload 0 $vdd\n"
append deck "xdivider clk n0 n1 n2 n3 n4 start out vddd 0 divider\n"
append deck [output_load vload]
append deck [control_sources $power_segments $vdd $control_edge]
append deck [clock_source $vdd $power_frequency $clock_edge]
append deck [control_block "v(out) i(vdivider)" [lindex $power_segments 0 3] @DATA@]
lassign [run_deck power $deck 3] seconds columns
set run_seconds [expr {$run_seconds + $seconds}]
lassign $columns times out current
set power_rises [measure::crossings $times $out $level rise]
if {[llength $power_rises] < 3} {
    error "power run: [llength $power_rises] divided edges, need 3"
}
set power [measure::average_power $times $current $vdd [lindex $power_rises end-2] [lindex $power_rises end]]

spice::figure div_fed_by_ring $from_ring %d
spice::figure div_fmax_test_mhz [expr {$test_frequency / 1e6}] %.1f
spice::figure restart_latency_cycles $latency_16 %d
spice::figure restart_latency_ns [expr {$latency_16_time * 1e9}] %.3f
spice::figure restart_latency_minus_n_min [tcl::mathfunc::min {*}$latency_offsets] %d
spice::figure restart_latency_minus_n_max [tcl::mathfunc::max {*}$latency_offsets] %d
spice::figure restart_leaks $leaks %d
spice::figure div_clk_to_out_ps [expr {$delay * 1e12}] %.1f
spice::figure div_out_pulse_ns [expr {$width * 1e9}] %.3f
spice::figure div_power_mw [expr {$power * 1e3}] %.3f
spice::figure div_sim_s $run_seconds %.1f
spice::figure cpu_seconds [spice::child_cpu_seconds] %.0f
