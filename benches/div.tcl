source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib div_measure.tcl]

set corner [spice::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
file mkdir $dir

# cells behind the divider
set netlist_text [spice::read_file [dict get $corner netlist]]
foreach cell {ring delay_stage var_bias buffer_bias phase_buffer div_buffer div_buffer_dummy divider} {
    if {![regexp -line -- "^\\.subckt\\s+$cell\\s" $netlist_text]} {
        error "the netlist [dict get $corner netlist] holds no $cell, and the divider is only tested behind the ring"
    }
}

# restarts in both directions
set ratios {8 16 9 15 10 14 11 13 12}
set reference_period 20e-9
set first_edge 1e-9
set control_edge 100e-12
set periods 1
set tail 1.5e-9

# restarts are spaced for a clk at the corner's sizing frequency (about 0.9 of the top
# band), and a slower clk stops the bench
set sizing_frequencies {tt 1.0e9 ss 0.82e9 ff 1.23e9}
if {![dict exists $sizing_frequencies [dict get $corner corner]]} {
    error "no sizing frequency for corner [dict get $corner corner]"
}
set sizing_frequency [dict get $sizing_frequencies [dict get $corner corner]]

# step mode, cut or reference
set step_mode [expr {[info exists env(DIV_STEP)] ? $env(DIV_STEP) : "cut"}]
if {$step_mode ni {cut reference}} {
    error "DIV_STEP is \"$step_mode\", not cut or reference"
}

# reference cycles of one restart
proc running_cycles {ratio} {
    set needed [expr {(1 + $::periods) * $ratio / $::sizing_frequency + $::tail}]
    return [expr {max(1, int(ceil($needed / $::reference_period)))}]
}

proc bits {value width} {
    set result {}
    for {set k 0} {$k < $width} {incr k} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

# N and start levels
proc control_levels {ratios} {
    set cycles {}
    foreach ratio $ratios {
        lappend cycles [list $ratio 1]
        for {set k 0} {$k < [running_cycles $ratio]} {incr k} {
            lappend cycles [list $ratio 0]
        }
    }
    return $cycles
}

proc pwl_of {levels vdd} {
    set points [list 0 [expr {[lindex $levels 0] * $vdd}]]
    set previous [lindex $levels 0]
    set index 0
    foreach level $levels {
        if {$level != $previous} {
            set change [expr {$::first_edge + ($index - 1) * $::reference_period}]
            lappend points $change [expr {$previous * $vdd}] [expr {$change + $::control_edge}] [expr {$level * $vdd}]
            set previous $level
        }
        incr index
    }
    return "pwl([join $points { }])"
}

# control sources behind 1 kohm
# start is high from time zero, because with start low the dynamic nodes float at the
# operating point and ss needed a pseudo-transient
proc control_sources {cycles vdd} {
    set text ""
    set starts [lmap cycle $cycles {lindex $cycle 1}]
    append text "vstart start_s 0 [pwl_of [concat 1 $starts] $vdd]\n"
    append text "rstart start_s start 1k\n"
    append text "cwstart start 0 10f\n"
    for {set k 0} {$k < 5} {incr k} {
        set levels [lmap cycle $cycles {lindex [bits [lindex $cycle 0] 5] $k}]
        append text "vn$k n${k}_s 0 [pwl_of [concat [lindex $levels 0] $levels] $vdd]\n"
        append text "rn$k n${k}_s n$k 1k\n"
        append text "cwn$k n$k 0 10f\n"
    }
    return $text
}

# divided clock load
proc output_load {supply} {
    set text "xpfd1 out 0 $supply 0 0 $supply $supply pfd_q1 sky130_fd_sc_hd__dfrtp_1\n"
    append text "xpfd2 out 0 $supply 0 0 $supply $supply pfd_q2 sky130_fd_sc_hd__dfrtp_1\n"
    append text "xlogic out 0 0 $supply $supply logic_clock sky130_fd_sc_hd__clkbuf_1\n"
    append text "cwout out 0 30f\n"
    return $text
}

# ring at the top code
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
    append text "xring $ports vf0 vf4 vf6 vf10 vf12 vf16 vdda 0 ring\n"
    append text "xbias vf0 vf4 vf6 vf10 vf12 vf16 vdda 0 var_bias\n"
    append text "xbufbias nbias vdda 0 buffer_bias\n"
    foreach pair {{s1p s1n} {s2p s2n} {s3p s3n} {s1n s1p} {s2n s2p} {s3n s3p}} phase {0 1 2 3 4 5} {
        append text "xphase$phase $pair phase$phase nbias vdda 0 phase_buffer\n"
        for {set k 0} {$k < 4} {incr k} {
            append text "xphaseload${phase}_$k phase$phase 0 0 vdda vdda phase${phase}_$k sky130_fd_sc_hd__inv_2\n"
        }
        append text "cwphase$phase phase$phase 0 200f\n"
    }
    append text "xdivider_buffer s1p s1n clk nbias vdda 0 div_buffer\n"
    append text "xdummy2 s2p s2n nbias vdda 0 div_buffer_dummy\n"
    append text "xdummy3 s3p s3n nbias vdda 0 div_buffer_dummy\n"
    append text "cwclk clk 0 10f\n"

    # kick the ring, which never leaves its balanced operating point in a noiseless run
    append text ".ic v(s1p)=[expr {$vdd - 0.2}] v(s1n)=[expr {$vdd - 0.7}]\n"
    return $text
}

# the 40 ps step gave the counts and latencies of the 20 ps reference, and trtol is
# raised with it because truncation error would hold the step far below
# rshunt lets the floating flop outputs converge at ff
proc control_block {save stop data} {
    if {$::step_mode eq "reference"} {
        set text ".option method=trap rshunt=1e12 klu\n"
        set step 20p
    } else {
        set text ".option method=trap rshunt=1e12 klu bypass=1 trtol=40\n"
        set step 40p
    }
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "save $save\n"
    append text "tran 10p $stop 0 $step\n"
    append text "wrdata $data $save\n"
    append text ".endc\n.end\n"
    return $text
}

puts "# corner [dict get $corner corner], schematic with wire estimates, $step_mode step"
puts "# divider fed by the ring at band 0, fine code 255, through div_buffer, N and start switched on 50 MHz reference edges"

# restart schedule and deck
set cycles [control_levels $ratios]
set last [lindex $ratios end]
set stop [expr {$first_edge + ([llength $cycles] - [running_cycles $last]) * $reference_period
    + (1 + $periods) * $last / $sizing_frequency + $tail}]

set deck "divider bench, restarts over N fed by the ring\n"
append deck ".include [dict get $corner header]\n"
append deck ".include [dict get $corner netlist]\n"
append deck ".include [spice::cell_library]\n"
append deck "vdivider vdivider 0 $vdd\n"
append deck "vload vload 0 $vdd\n"
append deck "xdivider clk n0 n1 n2 n3 n4 start out vdivider 0 divider\n"
append deck [output_load vload]
append deck [control_sources $cycles $vdd]
append deck [ring_source $vdd]
set save "v(clk) v(out) v(start) v(n0) v(n1) v(n2) v(n3) v(n4) i(vdivider)"
set data $dir/div_restarts.data
file delete -force $data
append deck [control_block $save $stop $data]
spice::write_file $dir/div_restarts.cir $deck
set run_seconds [spice::run $dir/div_restarts.cir $dir/div_restarts.log]
lassign [measure::read_columns $data 10] times clock out start n0 n1 n2 n3 n4 current

# edges and control skew
set level [expr {$vdd / 2}]
set clock_edges [measure::crossings $times $clock $level rise]
set out_rises [measure::crossings $times $out $level rise]
set out_falls [measure::crossings $times $out $level fall]
set start_rises [measure::crossings $times $start $level rise]
set start_falls [measure::crossings $times $start $level fall]
if {[llength $start_rises] != [llength $ratios] - 1 || [llength $start_falls] != [llength $ratios]} {
    error "start rose [llength $start_rises] and fell [llength $start_falls] times, expected [expr {[llength $ratios] - 1}] and [llength $ratios]"
}
set bit_edges {}
foreach bit [list $n0 $n1 $n2 $n3 $n4] {
    lappend bit_edges {*}[measure::crossings $times $bit $level rise] {*}[measure::crossings $times $bit $level fall]
}
set skew [div_measure::control_skew $start_rises $bit_edges]
if {$skew > 200e-12} {
    error "an N bit changed [format %.0f [expr {$skew * 1e12}]] ps away from the rise of start"
}

# clk frequency
set test_frequency [measure::frequency $times $clock $level [lindex $start_falls 0] $stop]
if {$test_frequency < $sizing_frequency} {
    error "clk runs at [format %.1f [expr {$test_frequency / 1e6}]] MHz, slower than the [format %.0f [expr {$sizing_frequency / 1e6}]] MHz the restarts are spaced for"
}
set clock_period [expr {1.0 / $test_frequency}]
set window [expr {$clock_period / 8}]

# restarts and their periods
set miscounts 0
set offsets {}
set apertures 0
set slips 0
set leaks 0
set index 0
foreach ratio $ratios rise [concat 0.0 $start_rises] fall $start_falls until [concat $start_rises [list $stop]] {
    # the first hold is skipped, as it covers the ring's start-up
    if {$index > 0} {
        set held [div_measure::inside $out_rises [expr {$rise + 3 * $clock_period}] $fall]
        incr leaks [llength $held]
    }
    set result [div_measure::restart $clock_edges $out_rises $ratio $fall $until $periods $window]
    incr miscounts [dict get $result wrong]
    set latency [dict get $result latency]
    set offset [dict get $result offset]
    incr apertures [dict get $result aperture]
    if {[dict get $result aperture] && $offset in {0 1}} {
        incr slips $offset
    } elseif {$latency ne {}} {
        lappend offsets $offset
    }
    if {$ratio == 16 && ![info exists latency_16_time] && $latency ne {}} {
        set latency_16_time [expr {[lindex [div_measure::inside $out_rises $fall $until] 0] - $fall}]
    }
    puts [format "# N = %d from %s: first edge after %s clk edges, then periods of %s, start fell %.0f ps before a clk edge" \
        $ratio [expr {$index ? [lindex $ratios $index-1] : "reset"}] \
        [expr {$latency eq {} ? "no" : $latency}] [join [dict get $result counts] { }] \
        [expr {[dict get $result margin] * 1e12}]]
    incr index
}
incr miscounts $leaks
if {![info exists latency_16_time]} {
    error "no divided edge after the restart at N = 16"
}

# clk-to-out delay and pulse width
set delays {}
set widths {}
foreach rise $out_rises {
    set launch [div_measure::inside $clock_edges [expr {$rise - $clock_period}] $rise]
    if {[llength $launch] == 1} {
        lappend delays [expr {$rise - [lindex $launch 0]}]
    }
    set fall [div_measure::inside $out_falls $rise [expr {$rise + 3 * $clock_period}]]
    if {[llength $fall]} {
        lappend widths [expr {[lindex $fall 0] - $rise}]
    }
}
if {[llength $delays] < 10 || [llength $widths] < 10} {
    error "only [llength $delays] delays and [llength $widths] pulse widths measured"
}
set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
set width [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]

# divider power at top ratio
set index [lsearch -exact $ratios 16]
set divided [div_measure::inside $out_rises [lindex $start_falls $index] [lindex $start_rises $index]]
if {[llength $divided] < 2} {
    error "power: [llength $divided] divided edges at N = 16, need 2"
}
set power [measure::average_power $times $current $vdd [lindex $divided 0] [lindex $divided end]]

# figures
spice::figure miscounts $miscounts %d
spice::figure restart_latency_minus_n_worst [div_measure::worst_offset $offsets] %d
spice::figure restart_in_aperture $apertures %d
spice::figure restart_slips_in_aperture $slips %d
spice::figure restart_leaks $leaks %d
spice::figure div_fmax_test_mhz [expr {$test_frequency / 1e6}] %.1f
spice::figure restart_latency_ns [expr {$latency_16_time * 1e9}] %.3f
spice::figure div_clk_to_out_ps [expr {$delay * 1e12}] %.1f
spice::figure div_out_pulse_ns [expr {$width * 1e9}] %.3f
spice::figure div_power_test_mw [expr {$power * 1e3}] %.3f
spice::figure div_sim_s $run_seconds %.1f
spice::figure cpu_seconds [spice::child_cpu_seconds] %.0f
