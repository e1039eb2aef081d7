package provide loop 1.0
package require spice
package require measure
package require tdc_decode

namespace eval loop {
    variable reference_period 20e-9
    variable ratio 16
    variable target_hz 800e6
    variable initial_error 200e-12
    variable run_cycles 40
    variable first_edge 5e-9

    # bw and lock_count keep their reset values and are not written, so the harness
    # writes ctrl on edge 9 and div_start falls on 11, and the first divided edge meets edge 12
    variable natural_edge 12

    # edges before ctrl only reset the logic and write its registers, so they come every
    # 5 ns, and the reference run keeps 20 ns
    variable early_edges 9
    variable early_period 5e-9
    variable reference_early_period 20e-9

    # behavioural detector steps
    variable nominal_step {tt 25e-12 ss 40e-12 ff 14e-12}

    # band holding 800 MHz near mid code, and the ratio of adjacent bands, from the whole
    # band tables of doc/tables (bands 297.1 to 1292, 233.1 to 1063 and 381.1 to 1575 MHz)
    variable nominal_band {tt 19 ss 11 ff 29}
    variable nominal_fine {tt 133 ss 141 ff 121}

    # var_bias and the off capacitors' keeper nodes start from zero in the uic fit deck
    variable fit_settle 62e-9
    variable fit_window 12e-9
    variable nominal_band_ratio {tt 1.022 ss 1.025 ff 1.020}

    # written only where a form sets it
    variable lock_count {}

    # state code of track in the logic's status register
    variable track_state 6
    variable settling_cycles 40

    # the two-run form's transistor run holds the preset's codes on the ring from its start,
    # so the ring settles while the logic is reset and written: the logic stays in reset for
    # 20 ns and then takes every edge up to div_start's fall 2.5 ns apart
    variable held_first_edge 20e-9
    variable held_period 2.5e-9

    # the ring counts as settled at the comparison edge when phase0's frequency over the
    # 8 ns before it and over the 8 ns before those differ by less than moves the phase a
    # tenth of a detector step in a reference period
    variable settle_window 8e-9
    variable settle_share 0.1

    # lock is judged over a run's last 10 cycles, and must rise a cycle before them
    variable judged_cycles 10
    variable lock_spare 1.0
}

# one run of 40 cycles on transistors, or the settling run beside 24 transistor cycles, so that
# lock, which rises near cycle 12 with three cycles of loop delay, comes a cycle before the
# last 10
# lock_count is written in the two-run form, one register more, so every edge after the
# writes comes one reference edge later
proc loop::use_form {form} {
    variable run_cycles
    variable natural_edge
    variable early_edges
    variable lock_count
    switch -- $form {
        one_run {
            set run_cycles 40
            set natural_edge 12
            set early_edges 9
            set lock_count {}
        }
        two_run {
            set run_cycles 24
            set natural_edge 13
            set early_edges 10
            set lock_count 4
        }
        default {
            error "loop form \"$form\" is neither one_run nor two_run"
        }
    }
}

# reference schedule: first edge, last early edge and early spacing, over the bench's own
proc loop::schedule {{overrides {}}} {
    variable first_edge
    variable early_edges
    variable early_period
    foreach key [dict keys $overrides] {
        if {$key ni {first_edge early_edges early_period}} {
            error "schedule: no setting \"$key\""
        }
    }
    return [dict merge [dict create first_edge $first_edge early_edges $early_edges early_period $early_period] $overrides]
}

# a run with the codes held takes every edge up to div_start's fall early
proc loop::held_schedule {} {
    variable natural_edge
    variable held_first_edge
    variable held_period
    return [schedule [dict create first_edge $held_first_edge early_edges [expr {$natural_edge - 1}] \
        early_period $held_period]]
}

# time of a reference edge
proc loop::edge_time {edge {schedule {}}} {
    variable reference_period
    set schedule [schedule $schedule]
    set first [dict get $schedule first_edge]
    set early [dict get $schedule early_edges]
    set period [dict get $schedule early_period]
    if {$edge <= $early} {
        return [expr {$first + $edge * $period}]
    }
    return [expr {$first + $early * $period + ($edge - $early) * $reference_period}]
}

proc loop::bits {value width} {
    set result {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# bus node names
proc loop::bus {prefix first last} {
    set names {}
    if {$first > $last} {
        for {set index $first} {$index >= $last} {incr index -1} {
            lappend names $prefix$index
        }
    } else {
        for {set index $first} {$index <= $last} {incr index} {
            lappend names $prefix$index
        }
    }
    return [join $names " "]
}

# ring code sources
proc loop::code_sources {band fine vdd {switches {}}} {
    if {[llength $fine] != [llength $switches] + 1} {
        error "code_sources: [llength $fine] fine codes need [expr {[llength $fine] - 1}] switch times"
    }
    set lines {}
    foreach bit [bits $band 6] index {0 1 2 3 4 5} {
        lappend lines "vband$index band${index}_s 0 [expr {$bit * $vdd}]" "rband$index band${index}_s band$index 1k"
    }
    for {set index 0} {$index < 15} {incr index} {
        set levels [lmap code $fine {expr {$index < ($code >> 4) ? $vdd : 0}}]
        lappend lines "vft$index ft${index}_s 0 [staircase $levels $switches]" "rft$index ft${index}_s ft$index 1k"
    }
    for {set index 0} {$index < 4} {incr index} {
        set levels [lmap code $fine {expr {($code >> $index) & 1 ? $vdd : 0}}]
        lappend lines "vfb$index fb${index}_s 0 [staircase $levels $switches]" "rfb$index fb${index}_s fb$index 1k"
    }
    return [join $lines "\n"]
}

# a level, or a pwl with 200 ps steps at the switch times
proc loop::staircase {levels switches} {
    if {[llength $switches] == 0} {
        return [lindex $levels 0]
    }
    set points [list 0 [lindex $levels 0]]
    foreach time $switches before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        lappend points [expr {$time - 100e-12}] $before [expr {$time + 100e-12}] $after
    }
    return "pwl([join $points " "])"
}

# phase loads
proc loop::phase_loads {vdd} {
    set lines [list "vload vload 0 $vdd"]
    for {set phase 0} {$phase < 6} {incr phase} {
        for {set load 0} {$load < 4} {incr load} {
            lappend lines "xload${phase}_$load phase$phase 0 0 vload vload load${phase}_$load sky130_fd_sc_hd__inv_2"
        }
        lappend lines "cwload$phase phase$phase 0 200f"
    }
    return [join $lines "\n"]
}

# ring fit deck
proc loop::ring_deck {corner includes top ring_prefix band fine stop {vectors {v(phase0)}} {switches {}}} {
    set vdd [dict get $corner vdd]
    set deck "ring fit band $band fine $fine\n"
    foreach path $includes {
        append deck ".include $path\n"
    }
    append deck "vdda vdda 0 $vdd\nvddd vddd 0 $vdd\n"
    append deck [code_sources $band $fine $vdd $switches] "\n"
    foreach bit [bits $loop::ratio 5] index {0 1 2 3 4} {
        append deck "vn$index n$index 0 [expr {$bit * $vdd}]\n"
    }
    append deck "vstart div_start 0 0\nvref ref_src 0 0\nrsource ref_src ref_in 50\ncpad ref_in 0 500f\n"
    append deck $top "\n"
    append deck [phase_loads $vdd] "\n"
    append deck ".ic v(${ring_prefix}s1p)=[expr {$vdd - 0.2}] v(${ring_prefix}s1n)=[expr {$vdd - 0.6}]\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "option method=trap rshunt=1e12 klu\n"
    append deck "save $vectors\n"
    append deck "tran 2p $stop 0 [dict get $corner max_step] uic\n"
    append deck "wrdata [dict get $corner run_dir]/ring_b${band}_f[join $fine _].data $vectors\n"
    append deck ".endc\n.end\n"
    return $deck
}

# var_bias starts from zero in these uic decks and holds its taps about 6 mV high until
# 30 ns, and the off capacitors' keeper nodes settle later still (at ss the ring runs 1.2
# codes fast from 40 to 58 ns), so the preset's fit reads its first code from 62 ns; the
# band search of an unlisted corner reads from 40 ns
proc loop::ring_frequency {corner includes band fine {from 40e-9} {to 58e-9}} {
    set dir [dict get $corner run_dir]
    set name ring_b${band}_f$fine
    lassign [fit_deck_top $corner] top prefix
    spice::write_file $dir/$name.cir [ring_deck $corner $includes $top $prefix $band $fine $to]
    spice::run $dir/$name.cir $dir/$name.log
    lassign [measure::read_columns $dir/$name.data 2] times values
    return [measure::frequency $times $values [expr {[dict get $corner vdd] / 2.0}] $from $to]
}

proc loop::fit_deck_top {corner} {
    if {[dict exists $corner fit_top]} {
        return [list [dict get $corner fit_top] ""]
    }
    return [list [dict get $corner top] [dict get $corner ring_prefix]]
}

# three codes of one band in one deck: the first read after the bias and keepers settle,
# each later one 20 ns after its switch, which a fine change of 80 codes needs
proc loop::ring_staircase {corner includes band codes} {
    variable fit_settle
    variable fit_window
    set dir [dict get $corner run_dir]
    lassign [fit_deck_top $corner] top prefix
    set windows [list [list $fit_settle [expr {$fit_settle + $fit_window}]]]
    set switches {}
    foreach code [lrange $codes 1 end] {
        set switch [lindex $windows end 1]
        lappend switches $switch
        lappend windows [list [expr {$switch + 20e-9}] [expr {$switch + 20e-9 + $fit_window}]]
    }
    set stop [lindex $windows end 1]
    set name ring_b${band}_f[join $codes _]
    spice::write_file $dir/$name.cir [ring_deck $corner $includes $top $prefix $band $codes $stop {v(phase0) v(div_clk)} $switches]
    set cpu [spice::run_together [list [list $dir/$name.cir $dir/$name.log]]]

    set middle [expr {[dict get $corner vdd] / 2.0}]
    lassign [measure::read_columns $dir/$name.data 3] times phase divided
    set frequencies [lmap window $windows {measure::frequency $times $phase $middle {*}$window}]
    set delay [divider_delay [measure::crossings $times $phase $middle rise] \
        [measure::crossings $times $divided $middle rise] 40e-9 $stop]
    return [list $frequencies $delay [lindex $cpu 0]]
}

# divided edge after the phase0 edge before it, mean over a window
proc loop::divider_delay {phase_edges divided_edges from to} {
    set delays {}
    foreach divided $divided_edges {
        set divided [measure::number $divided "divider_delay: divided edge"]
        if {$divided < $from || $divided > $to} {
            continue
        }
        set index [lsearch -sorted -real -bisect $phase_edges $divided]
        if {$index < 0} {
            error "divider_delay: no phase0 edge before the divided edge at $divided"
        }
        lappend delays [expr {$divided - [lindex $phase_edges $index]}]
    }
    if {[llength $delays] == 0} {
        error "divider_delay: no divided edge in \[$from, $to\]"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# band of the corner's nominal table, or a search where the corner has none
proc loop::first_band {corner includes} {
    variable nominal_band
    variable target_hz
    set name [dict get $corner corner]
    if {[dict exists $nominal_band $name]} {
        return [dict get $nominal_band $name]
    }
    set low 0
    set high 63
    set frequencies [dict create]
    while {$low < $high} {
        set band [expr {($low + $high + 1) / 2}]
        set frequency [ring_frequency $corner $includes $band 128]
        dict set frequencies $band $frequency
        if {$frequency >= $target_hz} {
            set low $band
        } else {
            set high [expr {$band - 1}]
        }
    }
    return [closer_band $frequencies $low $target_hz]
}

# secant codes 80 apart around the corner's nominal code, and the nominal code between
# them, so that the parabola through the three readings holds the preset
proc loop::fit_codes {corner} {
    variable nominal_fine
    set centre 128
    if {[dict exists $nominal_fine [dict get $corner corner]]} {
        set centre [dict get $nominal_fine [dict get $corner corner]]
    }
    set low [expr {min(max(0, $centre - 40), 175)}]
    return [list $low [expr {$low + 80}] $centre]
}

# band and fine code fit
proc loop::fit_ring {corner includes} {
    variable target_hz
    set band [first_band $corner $includes]
    lassign [fit_codes $corner] low high middle
    set cpu 0.0

    for {set walk 0} {$walk < 3} {incr walk} {
        lassign [ring_staircase $corner $includes $band [list $low $high $middle]] readings delay seconds
        lassign $readings f_low f_high f_middle
        set cpu [expr {$cpu + $seconds}]
        set slope [expr {($f_high - $f_low) / double($high - $low)}]
        if {$slope <= 0} {
            error "fine code does not raise the frequency in band $band ($f_low to $f_high Hz)"
        }
        set fine [expr {round($low + ($target_hz - $f_low) / $slope)}]
        if {$fine < 40 && $band < 63} {
            incr band
        } elseif {$fine > 215 && $band > 0} {
            incr band -1
        } else {
            break
        }
        lassign {88 168 128} low high middle
    }
    if {$fine < 0 || $fine > 255} {
        error "no fine code reaches [expr {$target_hz / 1e6}] MHz in band $band"
    }

    # the varactors bend, so the preset solves the parabola through the three readings
    set bend [fine_curve [list $low $f_low $high $f_high $middle $f_middle]]
    set exact [parabola_code $low $f_low $slope $bend $low $high $target_hz]
    set exact [expr {min(255.0, max(0.0, $exact))}]
    set local [expr {$slope + $bend * (2 * $exact - $low - $high)}]
    set at_middle [expr {$slope + $bend * (2 * $middle - $low - $high)}]
    if {$local <= 0 || $at_middle <= 0} {
        error "fine code does not raise the frequency near code $exact in band $band"
    }
    lassign [fine_fraction $exact] whole fraction
    return [dict create band $band fine $whole fraction $fraction exact $exact lsb_hz $local \
        lsb_relative [expr {$local / $target_hz}] measured $middle f_measured $f_middle \
        slope_measured $at_middle bend $bend divider_delay $delay cpu_seconds $cpu]
}

# code where f_low + slope (c - low) + bend (c - low)(c - high) meets the target
proc loop::parabola_code {start f_start slope bend low high target} {
    set code [expr {$start + ($target - $f_start) / $slope}]
    for {set step 0} {$step < 20} {incr step} {
        set frequency [expr {$f_start + $slope * ($code - $low) + $bend * ($code - $low) * ($code - $high)}]
        set local [expr {$slope + $bend * (2 * $code - $low - $high)}]
        if {$local <= 0} {
            error "parabola_code: the fine slope turns at code $code"
        }
        set move [expr {($target - $frequency) / $local}]
        set code [expr {$code + $move}]
        if {abs($move) < 1e-6} {
            return $code
        }
    }
    error "parabola_code: no code meets [expr {$target / 1e6}] MHz"
}

# second-order term of the parabola through {code frequency ...}; zero when the read code
# lies within 8 codes of a secant end, where it says nothing of the bend
proc loop::fine_curve {points} {
    if {[llength $points] != 6} {
        error "fine_curve: need three code and frequency pairs, got \"$points\""
    }
    foreach value $points {
        measure::number $value "fine_curve"
    }
    lassign $points c0 f0 c1 f1 c2 f2
    if {$c1 - $c0 < 16} {
        error "fine_curve: secant codes $c0 and $c1 are too close"
    }
    if {abs($c2 - $c0) < 8 || abs($c2 - $c1) < 8} {
        return 0.0
    }
    set first [expr {($f1 - $f0) / double($c1 - $c0)}]
    set second [expr {($f2 - $f0) / double($c2 - $c0)}]
    return [expr {($second - $first) / double($c2 - $c1)}]
}

# nearer of two bracketing bands
proc loop::closer_band {frequencies band target_hz} {
    if {![dict exists $frequencies $band] || ![dict exists $frequencies [expr {$band + 1}]]} {
        return $band
    }
    set above [dict get $frequencies $band]
    set below [dict get $frequencies [expr {$band + 1}]]
    if {$above < $target_hz || $below >= $target_hz} {
        error "closer_band: bands $band and [expr {$band + 1}] do not bracket [expr {$target_hz / 1e6}] MHz"
    }
    return [expr {log($above / $target_hz) <= log($target_hz / $below) ? $band : $band + 1}]
}

# whole code and fraction byte
proc loop::fine_fraction {exact} {
    if {![string is double -strict $exact] || $exact < 0 || $exact > 255} {
        error "fine_fraction: code $exact is outside 0 to 255"
    }
    set fine [expr {int(floor($exact))}]
    set fraction [expr {int(round(($exact - $fine) * 256))}]
    if {$fraction == 256} {
        incr fine
        set fraction 0
    }
    return [list $fine $fraction]
}

# loop gain normalisation
proc loop::gain_register {lsb_relative step} {
    variable reference_period
    set k [expr {$lsb_relative * $reference_period / $step}]
    set gain [expr {round(8.0 / $k)}]
    if {$gain < 1 || $gain > 255} {
        error "loop gain normalisation out of range: K = $k codes per cycle per LSB"
    }
    return [list $k $gain]
}

proc loop::compile_logic {root dir top extra} {
    set sources [lsort [glob -directory $root/rtl *.sv]]
    lappend sources $root/benches/cosim/loop_harness.sv {*}$extra
    if {[catch {exec iverilog -g2012 -o $dir/$top -s $top {*}$sources >& $dir/iverilog.log}]} {
        error "iverilog failed on the logic: [spice::read_file $dir/iverilog.log]"
    }
    return $dir/$top
}

# one pulse, 300 ps edges
proc loop::pulse_points {start vdd {period {}}} {
    variable reference_period
    if {$period eq {}} {
        set period $reference_period
    }
    set fall [expr {$start + $period / 2}]
    return [list [expr {$start - 150e-12}] 0 [expr {$start + 150e-12}] $vdd \
        [expr {$fall - 150e-12}] $vdd [expr {$fall + 150e-12}] 0]
}

proc loop::reference_sources {vdd {schedule {}}} {
    variable reference_period
    variable natural_edge
    set schedule [schedule $schedule]
    set early_edges [dict get $schedule early_edges]
    set early_period [dict get $schedule early_period]

    # early reference edges
    set points [list 0 0]
    for {set edge 0} {$edge <= $natural_edge} {incr edge} {
        set width [expr {$edge < $early_edges ? $early_period : $reference_period}]
        lappend points {*}[pulse_points [edge_time $edge $schedule] $vdd $width]
    }
    set lines [list "vearly ref_a 0 pwl([join $points " "])"]
    lappend lines "vlate ref_src ref_a pulse(0 $vdd 1 300p 300p [expr {$reference_period / 2 - 300e-12}] $reference_period)"
    lappend lines "rsource ref_src ref_in 50" "cpad ref_in 0 500f"
    return [join $lines "\n"]
}

# logic in one d_cosim instance
# the first node of a bracket is the vector's most significant bit
proc loop::logic_bridges {logic vdd} {
    set inputs [dict get $logic inputs]
    set outputs [dict get $logic outputs]
    set digital_in {}
    foreach name $inputs {
        lappend digital_in d_$name
    }
    set digital_out {}
    foreach name $outputs {
        lappend digital_out d_$name
    }
    # ngspice lowercases the whole deck, so a path with capitals would load no logic
    if {[dict get $logic vvp] ne [string tolower [dict get $logic vvp]]} {
        error "the logic's path [dict get $logic vvp] has capitals, which ngspice lowercases; run from a lowercase path"
    }
    set arguments [list "\"[dict get $logic vvp]\""]
    # ngspice reads name=/path in a model line as an expression, so a path follows its
    # name without the equals sign
    foreach {name value} [dict get $logic plusargs] {
        if {[string match /* $value]} {
            lappend arguments "\"+$name$value\""
        } else {
            lappend arguments "\"+$name=$value\""
        }
    }
    return [join [list \
        "alogic_in \[$inputs\] \[$digital_in\] logic_adc" \
        "alogic \[$digital_in\] \[$digital_out\] logic_core" \
        "alogic_out \[$digital_out\] \[$outputs\] logic_dac" \
        ".model logic_adc adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p" \
        ".model logic_core d_cosim simulation=\"ivlng\" sim_args=\[[join $arguments " "]\] delay=1p" \
        ".model logic_dac dac_bridge out_low=0 out_high=$vdd t_rise=50p t_fall=50p"] "\n"]
}

# logic ports
proc loop::logic_ports {} {
    return [dict create \
        inputs "ref_clk div_clk tdc_sign [bus q 23 0]" \
        outputs "[bus band 5 0] [bus ft 14 0] [bus fb 3 0] [bus n 4 0] div_start lock lost_lock [bus state 3 0]"]
}

proc loop::top_instance {} {
    return "xpll ref_in [bus phase 0 5] ref_clk div_clk [bus band 0 5] [bus ft 0 14] [bus fb 0 3] [bus n 0 4] div_start [bus q 0 23] tdc_sign vdda vddd 0 euclase_pll"
}

# top body at deck level
proc loop::top_flat {root} {
    set text [spice::read_file $root/analog/euclase_pll.sp]
    if {![regexp {(?s)\.subckt euclase_pll[^\n]*(?:\n\+[^\n]*)*\n(.*)\.ends euclase_pll} $text -> body]} {
        error "no euclase_pll subcircuit in $root/analog/euclase_pll.sp"
    }
    return "vground vss 0 0\n$body"
}

# top without reference and detector
# neither loads the ring, and the fits run about 2.9 times faster without them
proc loop::fit_top {root} {
    set kept {}
    set dropping 0
    foreach line [split [top_flat $root] "\n"] {
        set name [string tolower [lindex $line 0]]
        if {[string match +* $name]} {
            if {!$dropping} {
                lappend kept $line
            }
            continue
        }
        set dropping [expr {$name in {xref xpfd xtdc cw_refclk cw_start cw_stop}}]
        if {!$dropping} {
            lappend kept $line
        }
    }
    foreach instance {xring xdiv xphase0} {
        if {![regexp -line "^$instance " [join $kept "\n"]]} {
            error "fit_top: no $instance in the top"
        }
    }
    return [join $kept "\n"]
}

# closed loop deck
# options: name of the run's files, cycles, ring (0 for the settling run, which has no ring
# node to start and no phase0), max_step, the reference schedule
proc loop::closed_deck {corner includes top ring_prefix logic {options {}}} {
    variable first_edge
    variable reference_period
    variable natural_edge
    variable run_cycles
    variable initial_error

    set options [dict merge [dict create name loop cycles $run_cycles ring 1 max_step [dict get $corner max_step] \
        schedule {}] $options]
    set schedule [dict get $options schedule]
    set name [dict get $options name]
    set ring [dict get $options ring]
    set vdd [dict get $corner vdd]
    set dir [dict get $corner run_dir]
    set compare_edge $natural_edge
    set compare_time [edge_time $compare_edge $schedule]
    set stop_time [expr {$compare_time + 3e-9}]
    set end_time [expr {[edge_time [expr {$compare_edge + [dict get $options cycles]}] $schedule] + 2e-9}]

    set deck "euclase closed loop\n"
    foreach path $includes {
        append deck ".include $path\n"
    }
    append deck "vdda vdda 0 $vdd\nvddd vddd 0 $vdd\n"
    append deck [reference_sources $vdd $schedule] "\n"
    append deck $top "\n"
    if {$ring} {
        append deck [phase_loads $vdd] "\n"
    }
    append deck [logic_bridges $logic $vdd] "\n"
    if {$ring} {
        append deck ".ic v(${ring_prefix}s1p)=[expr {$vdd - 0.2}] v(${ring_prefix}s1n)=[expr {$vdd - 0.6}]\n"
        set clocks "v(ref_clk) v(div_clk) v(phase0) v(lock) v(lost_lock) v(div_start)"
    } else {
        set clocks "v(ref_clk) v(div_clk) v(lock) v(lost_lock) v(div_start)"
    }

    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "option method=trap rshunt=1e12 klu\n"
    append deck "save $clocks [vectors ft 0 14] [vectors fb 0 3] [vectors state 0 3] [vectors band 0 5] i(vdda) i(vddd)\n"
    append deck "stop when time = $stop_time\n"
    # uic, because the ss operating point falls back to a pseudo-transient of many minutes
    # 1 ns past the last window, so that no window ends on the last sample's rounding
    append deck "tran 2p [expr {$end_time + 1e-9}] 0 [dict get $options max_step] uic\n"

    # place the later reference edges
    set count [expr {$compare_edge + 1}]
    append deck "meas tran tref when v(ref_clk)=[expr {$vdd / 2}] rise=$count\n"
    append deck "meas tran tdiv when v(div_clk)=[expr {$vdd / 2}] rise=1 from=[expr {$compare_time - 5e-9}]\n"
    append deck "meas tran tstart when v(div_start)=[expr {$vdd / 2}] fall=1\n"
    append deck "let shift = tdiv - tref - $initial_error\n"
    append deck "let delay = [expr {$compare_time + $reference_period - 150e-12}] + shift\n"
    append deck "set delay = \"\$&delay\"\n"
    append deck "alter @vlate\[pulse\] = \[ 0 $vdd \$delay 300p 300p [expr {$reference_period / 2 - 300e-12}] $reference_period \]\n"
    append deck "resume\n"
    append deck "wrdata $dir/${name}_clocks.data $clocks\n"
    append deck "wrdata $dir/${name}_codes.data [vectors ft 0 14] [vectors fb 0 3] [vectors state 0 3]\n"
    append deck "wrdata $dir/${name}_supply.data i(vdda) i(vddd)\n"
    append deck "wrdata $dir/${name}_band.data [vectors band 0 5]\n"
    append deck "rusage totaltime\n"
    append deck ".endc\n.end\n"
    return [list $deck $compare_time $end_time]
}

proc loop::vectors {prefix first last} {
    set names {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend names "v($prefix$index)"
    }
    return [join $names " "]
}

proc loop::high_throughout {times values level from to} {
    if {[llength $times] != [llength $values]} {
        error "high_throughout: [llength $times] times against [llength $values] values"
    }
    set samples 0
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "high_throughout: sample \"$time $value\" is not a pair of numbers"
        }
        if {$time >= $from && $time <= $to} {
            incr samples
            if {$value < $level} {
                return 0
            }
        }
    }
    if {$samples == 0} {
        error "high_throughout: no sample in \[$from, $to\]"
    }
    return 1
}

# window of the last cycles
proc loop::last_cycles {end_time cycles} {
    variable reference_period
    return [list [expr {$end_time - $cycles * $reference_period}] $end_time]
}

# tracked reference edges
proc loop::tracked_edges {ref_edges compare_time end_time} {
    variable reference_period
    set tracked {}
    foreach edge $ref_edges {
        measure::number $edge "tracked_edges: edge"
        if {$edge > $compare_time + $reference_period / 2 && $edge < $end_time} {
            lappend tracked $edge
        }
    }
    if {[llength $tracked] == 0} {
        error "tracked_edges: no reference edge between $compare_time and $end_time"
    }
    return $tracked
}

# lock held to the end
proc loop::lock_held {times lock vdd end_time} {
    variable judged_cycles
    lassign [last_cycles $end_time $judged_cycles] from to
    return [high_throughout $times $lock [expr {0.8 * $vdd}] $from $to]
}

proc loop::worst_error {edges errors end_time} {
    variable judged_cycles
    if {[llength $edges] != [llength $errors]} {
        error "worst_error: [llength $edges] edges against [llength $errors] errors"
    }
    lassign [last_cycles $end_time $judged_cycles] from
    set counted 0
    set worst 0.0
    foreach edge $edges error $errors {
        set edge [measure::number $edge "worst_error: edge"]
        set error [measure::number $error "worst_error: error"]
        if {$edge >= $from} {
            incr counted
            if {abs($error) > $worst} {
                set worst [expr {abs($error)}]
            }
        }
    }
    if {$counted == 0} {
        error "worst_error: no edge after $from"
    }
    return $worst
}

# settled frequency and period error
proc loop::settled_frequency {times phase vdd end_time} {
    variable judged_cycles
    variable target_hz
    lassign [last_cycles $end_time $judged_cycles] from to
    set frequency [measure::frequency $times $phase [expr {$vdd / 2.0}] $from $to]
    return [list $frequency [expr {abs(1.0 / $frequency - 1.0 / $target_hz) * $target_hz}]]
}

# lock verdict
# no period test: exactly N edges a divided cycle and the error within 1.5 steps already
# hold the mean period within about 0.05 %, so such a test could not fail on its own
proc loop::is_locked {lock_held worst_error step} {
    return [expr {$lock_held && $worst_error <= 1.5 * $step}]
}

# cycles between lock's rise and the start of the judged cycles, negative without lock
proc loop::lock_margin {lock_cycle} {
    variable run_cycles
    variable judged_cycles
    set lock_cycle [measure::number $lock_cycle "lock_margin: lock cycle"]
    if {$lock_cycle < 0} {
        return -1.0
    }
    return [expr {$run_cycles - $judged_cycles - $lock_cycle}]
}

# lock cycle, -1 if none
proc loop::lock_cycle {times lock vdd compare_time} {
    variable reference_period
    foreach edge [measure::crossings $times $lock [expr {$vdd / 2.0}] rise] {
        if {$edge > $compare_time} {
            return [expr {($edge - $compare_time) / $reference_period}]
        }
    }
    return -1
}

proc loop::period_deviation {phase_edges end_time} {
    lassign [last_cycles $end_time 20] from to
    return [measure::period_pp $phase_edges $from $to]
}

proc loop::supply_power {times analog digital vdd end_time} {
    lassign [last_cycles $end_time 20] from to
    return [expr {[measure::average_power $times $analog $vdd $from $to]
        + [measure::average_power $times $digital $vdd $from $to]}]
}

# closed loop figures
proc loop::evaluate {corner compare_time end_time step {name loop}} {
    variable reference_period
    set dir [dict get $corner run_dir]
    set vdd [dict get $corner vdd]
    set middle [expr {$vdd / 2.0}]

    lassign [measure::read_columns $dir/${name}_clocks.data 7] times ref div phase lock lost start
    set ref_edges [measure::crossings $times $ref $middle rise]
    set div_edges [measure::crossings $times $div $middle rise]
    set phase_edges [measure::crossings $times $phase $middle rise]

    set tracked [tracked_edges $ref_edges $compare_time $end_time]
    set errors [measure::phase_errors $tracked $div_edges]

    set held [lock_held $times $lock $vdd $end_time]
    set worst [worst_error $tracked $errors $end_time]
    lassign [settled_frequency $times $phase $vdd $end_time] frequency period_error
    set locked [is_locked $held $worst $step]
    set cycle [lock_cycle $times $lock $vdd $compare_time]
    set period_pp [period_deviation $phase_edges $end_time]

    lassign [measure::read_columns $dir/${name}_supply.data 3] supply_times analog digital
    set power [supply_power $supply_times $analog $digital $vdd $end_time]
    write_errors $dir/[expr {$name eq "loop" ? "phase_error" : "${name}_phase_error"}].txt $tracked $errors $compare_time

    return [dict create locked $locked lock_held $held worst_error $worst \
        period_error $period_error period_pp $period_pp power $power errors $errors \
        lock_cycle $cycle frequency $frequency tracked $tracked div_edges $div_edges phase_edges $phase_edges]
}

proc loop::write_errors {path tracked errors compare_time} {
    variable reference_period
    set lines {}
    foreach edge $tracked error $errors {
        lappend lines [format "%.4f %.2f" [expr {($edge - $compare_time) / $reference_period}] [expr {$error * 1e12}]]
    }
    spice::write_file $path "[join $lines \n]\n"
}

# settling run figures: lock held and the error over the last ten cycles, and the run in
# track with no loss from the comparison to its end
proc loop::evaluate_settling {corner compare_time end_time step} {
    set dir [dict get $corner run_dir]
    set vdd [dict get $corner vdd]
    set middle [expr {$vdd / 2.0}]

    lassign [measure::read_columns $dir/settling_clocks.data 6] times ref div lock lost start
    set tracked [tracked_edges [measure::crossings $times $ref $middle rise] $compare_time $end_time]
    set errors [measure::phase_errors $tracked [measure::crossings $times $div $middle rise]]
    set held [lock_held $times $lock $vdd $end_time]
    set worst [worst_error $tracked $errors $end_time]
    set states [states_between [measure::read_columns $dir/settling_codes.data 24] $vdd $compare_time $end_time]
    set exits [track_exits $states]
    set lost [ever_high $times $lost $vdd $compare_time $end_time]
    write_errors $dir/settling_phase_error.txt $tracked $errors $compare_time
    return [dict create locked [expr {[is_locked $held $worst $step] && $exits == 0 && !$lost}] \
        lock_held $held worst_error $worst track_exits $exits lost_lock $lost states $states \
        lock_cycle [lock_cycle $times $lock $vdd $compare_time] tracked $tracked errors $errors]
}

# sequencer states in a window, in order, from the four state lines of a codes file
proc loop::states_between {columns vdd from to} {
    if {[llength $columns] != 24} {
        error "states_between: [llength $columns] columns, need time, 19 code lines and 4 state lines"
    }
    set states {}
    foreach time [lindex $columns 0] s0 [lindex $columns 20] s1 [lindex $columns 21] s2 [lindex $columns 22] \
            s3 [lindex $columns 23] {
        set time [measure::number $time "states_between: time"]
        if {$time < $from || $time > $to} {
            continue
        }
        set state 0
        foreach level [list $s0 $s1 $s2 $s3] weight {1 2 4 8} {
            if {[measure::number $level "states_between: state line"] > $vdd / 2.0} {
                incr state $weight
            }
        }
        if {[llength $states] == 0 || [lindex $states end] != $state} {
            lappend states $state
        }
    }
    if {[llength $states] == 0} {
        error "states_between: no sample in \[$from, $to\]"
    }
    return $states
}

# times the sequence is not in track, or leaves it, over a list of states in order
proc loop::track_exits {states} {
    variable track_state
    set exits 0
    set previous $track_state
    foreach state $states {
        if {$state != $track_state && $previous == $track_state} {
            incr exits
        }
        set previous $state
    }
    return $exits
}

# 1 if a line rises past half the supply anywhere in a window
proc loop::ever_high {times values vdd from to} {
    if {[llength $times] != [llength $values]} {
        error "ever_high: [llength $times] times against [llength $values] values"
    }
    set samples 0
    foreach time $times value $values {
        set time [measure::number $time "ever_high: time"]
        set value [measure::number $value "ever_high: value"]
        if {$time >= $from && $time <= $to} {
            incr samples
            if {$value > $vdd / 2.0} {
                return 1
            }
        }
    }
    if {$samples == 0} {
        error "ever_high: no sample in \[$from, $to\]"
    }
    return 0
}

# phase0 edges in each divided cycle that starts and ends inside the window
proc loop::divided_counts {phase_edges div_edges from to} {
    set inside {}
    foreach edge $div_edges {
        set edge [measure::number $edge "divided_counts: divided edge"]
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 2} {
        error "divided_counts: [llength $inside] divided edges in \[$from, $to\], need at least 2"
    }
    set phase {}
    foreach edge $phase_edges {
        lappend phase [measure::number $edge "divided_counts: phase0 edge"]
    }
    set counts {}
    foreach start [lrange $inside 0 end-1] stop [lrange $inside 1 end] {
        set count 0
        foreach edge $phase {
            if {$edge >= $start && $edge < $stop} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

# divided cycles whose count is not the ratio
proc loop::count_errors {counts ratio cycles} {
    if {[llength $counts] < $cycles} {
        error "count_errors: [llength $counts] divided cycles, need $cycles"
    }
    set wrong 0
    foreach count $counts {
        if {![string is integer -strict $count]} {
            error "count_errors: count \"$count\" is not a whole number"
        }
        if {$count != $ratio} {
            incr wrong
        }
    }
    return $wrong
}

# fine code driven at a time, from the thermometer and binary levels
proc loop::fine_code_at {columns vdd time} {
    if {[llength $columns] < 20} {
        error "fine_code_at: [llength $columns] columns, need time and 19 code lines"
    }
    set times [lindex $columns 0]
    set code 0
    foreach column [lrange $columns 1 15] {
        if {[measure::sample_at $times $column $time] > $vdd / 2.0} {
            incr code 16
        }
    }
    foreach column [lrange $columns 16 19] weight {1 2 4 8} {
        if {[measure::sample_at $times $column $time] > $vdd / 2.0} {
            incr code $weight
        }
    }
    return $code
}

# the fine code after the first and second words against the preset, 1 when both move
# with the first error's sign (a late divided edge must raise the code)
# a word is captured on the fall after its edge and drives the code from the next rise
proc loop::correction_moves {columns vdd compare_time tracked errors} {
    if {[llength $tracked] < 4 || [llength $errors] < 1} {
        error "correction_moves: need four tracked edges and the first error"
    }
    set first [measure::number [lindex $errors 0] "correction_moves: first error"]
    if {$first == 0} {
        error "correction_moves: the first error is zero, so no direction is right"
    }
    set preset [fine_code_at $columns $vdd [expr {$compare_time - 1e-9}]]
    # the first error reaches the fine code two edges on, with three cycles of loop delay
    set moves {}
    foreach edge [lrange $tracked 2 3] {
        lappend moves [expr {[fine_code_at $columns $vdd [expr {$edge + 3e-9}]] - $preset}]
    }
    return $moves
}

proc loop::correction_right {moves first_error} {
    set right 1
    foreach move $moves {
        if {!([measure::number $move "correction_right: move"] * $first_error > 0)} {
            set right 0
        }
    }
    return $right
}

# integrator logged by the harness at each reference rise, as codes with their fraction
proc loop::read_integrator {path} {
    if {![file isfile $path]} {
        error "read_integrator: no file $path"
    }
    set samples {}
    set row 0
    foreach line [split [string trim [spice::read_file $path]] "\n"] {
        incr row
        if {[llength $line] != 3 || ![string is wide -strict [lindex $line 0]]
                || ![string is wide -strict [lindex $line 1]] || ![string is integer -strict [lindex $line 2]]} {
            error "read_integrator: $path line $row is not three whole numbers: \"$line\""
        }
        lassign $line picoseconds integrator fine
        lappend samples [expr {$picoseconds * 1e-12}] [expr {$integrator / 262144.0}] $fine
    }
    if {[llength $samples] == 0} {
        error "read_integrator: $path is empty"
    }
    return $samples
}

# error and integrator at each tracked edge
proc loop::write_cycles {path samples tracked errors compare_time} {
    variable reference_period
    set lines [list "# cycle error_ps integrator fine"]
    foreach edge $tracked error $errors {
        set found [integrator_at $samples $edge]
        lappend lines [format "%.2f %.2f %.4f %d" [expr {($edge - $compare_time) / $reference_period}] \
            [expr {$error * 1e12}] {*}$found]
    }
    spice::write_file $path "[join $lines \n]\n"
}

# restart placement check
# div_start falls on the edge before the comparison, within 2 ns or 0.4 of the early spacing
proc loop::check_restart {corner log {schedule {}}} {
    variable natural_edge
    set schedule [schedule $schedule]
    set expected [edge_time [expr {$natural_edge - 1}] $schedule]
    set fall [spice::measured $log tstart]
    if {abs($fall - $expected) > min(2e-9, 0.4 * [dict get $schedule early_period])} {
        error "div_start fell at $fall s, expected near $expected s"
    }
    set natural [expr {[spice::measured $log tdiv] - [spice::measured $log tref]}]
    if {abs($natural) > 3e-9} {
        error "first divided edge after the restart is [expr {$natural * 1e9}] ns from its reference edge"
    }
    return $natural
}

# fine code the logic drives for a preset, the fraction byte rounded half up
proc loop::driven_fine {fine fraction} {
    foreach value [list $fine $fraction] {
        if {![string is integer -strict $value] || $value < 0 || $value > 255} {
            error "driven_fine: \"$value\" is not a byte"
        }
    }
    return [expr {min(255, $fine + ($fraction >= 128))}]
}

# time the harness handed the ring codes to the logic
proc loop::handover_time {log} {
    set text [spice::read_file $log]
    set found [regexp -all -inline -line {^loop_harness: logic holds the presets from (\S+) ps$} $text]
    if {[llength $found] != 2} {
        error "handover_time: [expr {[llength $found] / 2}] handovers in $log, expected one"
    }
    set picoseconds [lindex $found 1]
    if {![string is wide -strict $picoseconds] || $picoseconds < 0} {
        error "handover_time: \"$picoseconds\" ps in $log is not a time"
    }
    return [expr {$picoseconds * 1e-12}]
}

# band driven at a time, from its six lines, least significant first
proc loop::band_at {columns vdd time} {
    if {[llength $columns] != 7} {
        error "band_at: [llength $columns] columns, need time and 6 band lines"
    }
    set band 0
    foreach column [lrange $columns 1 6] weight {1 2 4 8 16 32} {
        if {[measure::sample_at [lindex $columns 0] $column $time] > $vdd / 2.0} {
            incr band $weight
        }
    }
    return $band
}

# integrator and fine code logged at the reference rise within 1 ns of a time
proc loop::integrator_at {samples time} {
    foreach {sample integrator fine} $samples {
        if {abs($sample - $time) < 1e-9} {
            return [list $integrator $fine]
        }
    }
    error "integrator_at: no integrator sample within 1 ns of $time"
}

# phase0's frequency over the window before a time and over the window before that, and
# the phase their difference moves in a reference period
proc loop::settle_drift {times phase vdd time window} {
    variable reference_period
    set level [expr {$vdd / 2.0}]
    set earlier [measure::frequency_even $times $phase $level [expr {$time - 2 * $window}] [expr {$time - $window}]]
    set later [measure::frequency_even $times $phase $level [expr {$time - $window}] $time]
    return [dict create earlier $earlier later $later \
        drift [expr {abs($later - $earlier) / $later * $reference_period}]]
}

# the start of a run: codes on the ring 1 ns before the comparison edge, the integrator
# logged at that edge, and phase0's settling before it
proc loop::start_figures {corner compare_time name} {
    variable settle_window
    set dir [dict get $corner run_dir]
    set vdd [dict get $corner vdd]
    set before [expr {$compare_time - 1e-9}]
    lassign [integrator_at [read_integrator $dir/${name}_integrator.txt] $compare_time] integrator logged_fine
    lassign [measure::read_columns $dir/${name}_clocks.data 7] times ref div phase
    return [dict merge [dict create compare_time $compare_time \
        band [band_at [measure::read_columns $dir/${name}_band.data 7] $vdd $before] \
        fine [fine_code_at [measure::read_columns $dir/${name}_codes.data 24] $vdd $before] \
        integrator $integrator logged_fine $logged_fine] \
        [settle_drift $times $phase $vdd $compare_time $settle_window]]
}

# the held start's checks: the logic takes the codes over before div_start falls, the ring
# runs at the preset's codes at the comparison edge, and phase0 has settled
proc loop::check_held_start {start handover fall band fine step} {
    variable settle_share
    if {$handover >= $fall} {
        error "the logic drove the preset codes only at $handover s, after div_start's fall at $fall s"
    }
    if {[list [dict get $start band] [dict get $start fine]] ne [list $band $fine]} {
        error "the ring ran at band [dict get $start band] and fine code [dict get $start fine] before the comparison edge, where the preset holds band $band and fine code $fine"
    }
    set limit [expr {$settle_share * $step}]
    if {[dict get $start drift] > $limit} {
        error [format "phase0 was still settling at the comparison edge: %.4f MHz and then %.4f MHz, %.2f ps a reference period against %.2f ps" \
            [expr {[dict get $start earlier] / 1e6}] [expr {[dict get $start later] / 1e6}] \
            [expr {[dict get $start drift] * 1e12}] [expr {$limit * 1e12}]]
    }
}

# detector step from a staircase
proc loop::tdc_step {corner includes} {
    variable reference_period
    variable first_edge
    set vdd [dict get $corner vdd]
    set dir [dict get $corner run_dir]
    set errors {100e-12 60e-12 120e-12 180e-12 240e-12 300e-12 -120e-12 -240e-12}

    set ref_points {0 0}
    set div_points {0 0}
    set cycle 0
    foreach error $errors {
        set edge [expr {$first_edge + $cycle * $reference_period}]
        lappend ref_points {*}[pulse_points $edge $vdd]
        lappend div_points {*}[pulse_points [expr {$edge + $error}] $vdd]
        incr cycle
    }
    set stop [expr {$first_edge + $cycle * $reference_period}]

    set deck "detector step\n"
    foreach path $includes {
        append deck ".include $path\n"
    }
    append deck "vddd vddd 0 $vdd\n"
    append deck "vref ref_src 0 pwl($ref_points)\nvdiv div_src 0 pwl($div_points)\n"
    append deck "rref ref_src ref_pad 50\nrdiv div_src div_pad 50\ncref ref_pad 0 500f\ncdiv div_pad 0 500f\n"
    append deck "xref ref_pad ref_clk vddd 0 ref_buffer\nxdivdrive div_pad div_clk vddd 0 ref_buffer\n"
    append deck "cwref ref_clk 0 30f\ncwdiv div_clk 0 30f\n"
    append deck "xpfd ref_clk div_clk start stop sign vddd 0 pfd\n"
    append deck "xtdc start stop sign [bus q 0 23] tdc_sign vddd 0 tdc\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "option method=trap trtol=1 rshunt=1e12\n"
    append deck "tran 1p $stop 0 100p uic\n"
    append deck "wrdata $dir/tdc_step.data [vectors q 0 23]\n"
    append deck ".endc\n.end\n"
    spice::write_file $dir/tdc_step.cir $deck
    spice::run $dir/tdc_step.cir $dir/tdc_step.log

    set columns [measure::read_columns $dir/tdc_step.data 25]
    set times [lindex $columns 0]
    set codes {}
    set used {}
    for {set cycle 1} {$cycle < [llength $errors]} {incr cycle} {
        set capture [expr {$first_edge + ($cycle + 0.5) * $reference_period}]
        set index [lsearch -sorted -real -bisect $times $capture]
        set levels {}
        foreach column [lrange $columns 1 24] {
            lappend levels [lindex $column $index]
        }
        lappend codes [tdc_decode::code [tdc_decode::bits $levels $vdd] 24]
        lappend used [lindex $errors $cycle]
    }
    lassign [tdc_decode::fit_step $used $codes 24] step offset
    return $step
}

# logic presets
proc loop::presets {ring gain} {
    variable ratio
    variable lock_count
    set presets [list band [dict get $ring band] fine [dict get $ring fine] fraction [dict get $ring fraction] \
        gain $gain]
    if {$lock_count ne {}} {
        lappend presets lock_count $lock_count
    }
    return [concat $presets [list ndiv $ratio ctrl 157]]
}

# closed loop run and figures
proc loop::run_closed {corner includes top ring_prefix logic step gain} {
    set dir [dict get $corner run_dir]
    lassign [closed_deck $corner $includes $top $ring_prefix $logic] deck compare_time end_time
    spice::write_file $dir/loop.cir $deck
    set seconds [spice::run $dir/loop.cir $dir/loop.log]
    set natural_error [check_restart $corner $dir/loop.log]
    set result [evaluate $corner $compare_time $end_time $step]
    set checks [transistor_checks $corner $result $compare_time $end_time loop $logic]
    set locked [expr {[dict get $result locked] && [dict get $checks count_errors] == 0 && [dict get $checks correction_right]}]

    spice::figure locked $locked %d
    spice::figure lock_cycle [dict get $result lock_cycle]
    spice::figure final_error_ps [expr {[dict get $result worst_error] * 1e12}]
    spice::figure period_pp_ps [expr {[dict get $result period_pp] * 1e12}]
    spice::figure count_errors [dict get $checks count_errors] %d
    spice::figure correction_right [dict get $checks correction_right] %d
    spice::figure gain_register $gain %d
    spice::figure tdc_step_ps [expr {$step * 1e12}]
    spice::figure restart_error_ps [expr {$natural_error * 1e12}]
    spice::figure closed_loop_seconds $seconds %.0f
    return [dict merge $result $checks [dict create locked $locked]]
}

# count, correction and integrator log of a run with the ring on transistors
proc loop::transistor_checks {corner result compare_time end_time name logic} {
    variable ratio
    variable reference_period
    variable run_cycles
    set dir [dict get $corner run_dir]
    set vdd [dict get $corner vdd]
    set counts [divided_counts [dict get $result phase_edges] [dict get $result div_edges] \
        [expr {$compare_time - $reference_period / 2}] $end_time]
    set wrong [count_errors $counts $ratio $run_cycles]
    set columns [measure::read_columns $dir/${name}_codes.data 24]
    set tracked [dict get $result tracked]
    set errors [dict get $result errors]
    set moves [correction_moves $columns $vdd $compare_time $tracked $errors]
    set right [correction_right $moves [lindex $errors 0]]
    if {[dict exists $logic integrator_log]} {
        write_cycles $dir/${name}_cycles.txt [read_integrator [dict get $logic integrator_log]] $tracked $errors $compare_time
    }
    return [dict create count_errors $wrong counts $counts moves $moves correction_right $right]
}

# settling run parts
proc loop::compile_oscillator {root dir} {
    file mkdir $dir/init
    if {[catch {exec openvaf $root/model/oscillator.va -o $dir/oscillator.osdi >& $dir/openvaf.log}]} {
        error "openvaf failed on the oscillator: [spice::read_file $dir/openvaf.log]"
    }
    set lines {}
    if {[info exists ::env(SPICE_USERINIT_DIR)] && [file isfile $::env(SPICE_USERINIT_DIR)/.spiceinit]} {
        set lines [split [string trim [spice::read_file $::env(SPICE_USERINIT_DIR)/.spiceinit]] "\n"]
    } else {
        set lines [list "set num_threads=1" "set ngbehavior=hsa"]
    }
    lappend lines "osdi '$dir/oscillator.osdi'"
    spice::write_file $dir/init/.spiceinit "[join $lines \n]\n"
    return $dir/init
}

proc loop::settling_top {} {
    return [join [list \
        "xref ref_in ref_clk vddd 0 ref_buffer" \
        "nosc [bus band 0 5] [bus ft 0 14] [bus fb 0 3] div_start div_clk settling_vco" \
        "xpfd ref_clk div_clk start stop sign vddd 0 pfd" \
        "xtdc start stop sign [bus q 0 23] tdc_sign vddd 0 tdc" \
        "cw_refclk ref_clk 0 30f" "cw_divclk div_clk 0 30f" "cw_start start 0 5f" "cw_stop stop 0 5f"] "\n"]
}

# oscillator and divider fitted at this corner, running from the deck's start and restarted
# by div_start; its grid puts the first divided edge after the restart at the comparison,
# which the reference is then moved against
proc loop::settling_model {corner ring compare_time} {
    variable ratio
    variable reference_period
    variable nominal_band_ratio
    set band_ratio 1.022
    if {[dict exists $nominal_band_ratio [dict get $corner corner]]} {
        set band_ratio [dict get $nominal_band_ratio [dict get $corner corner]]
    }
    # the divider's output is high for one ring period
    return [format ".model settling_vco settling_oscillator vdd=%s f_ref=%.6g ratio=%d band_fit=%d band_ratio=%s code_fit=%d f_fit=%.9g slope=%.6g bend=%.6g t_first=%.6g duty=%.6g" \
        [dict get $corner vdd] [expr {1.0 / $reference_period}] $ratio [dict get $ring band] $band_ratio \
        [dict get $ring measured] [dict get $ring f_measured] [dict get $ring slope_measured] [dict get $ring bend] \
        [expr {$compare_time + [dict get $ring divider_delay]}] [expr {1.0 / $ratio}]]
}

# the settling run and the transistor run side by side
proc loop::run_two {corner includes root logic ring step gain} {
    variable settling_cycles
    set dir [dict get $corner run_dir]

    # settling run
    set init [compile_oscillator $root $dir]
    set settling_logic $logic
    dict set settling_logic plusargs [concat [dict get $logic plusargs] [list integrator_log $dir/settling_integrator.txt]]
    dict set settling_logic integrator_log $dir/settling_integrator.txt
    set compare [edge_time [set loop::natural_edge]]
    set top "[settling_top]\n[settling_model $corner $ring $compare]"
    lassign [closed_deck $corner $includes $top "" $settling_logic \
        [dict create name settling cycles $settling_cycles ring 0 max_step 50p]] deck compare_time settling_end
    spice::write_file $dir/settling.cir $deck

    # transistor run, with the preset's codes held on the ring from its start
    set schedule [held_schedule]
    set transistor_logic $logic
    dict set transistor_logic plusargs [concat [dict get $logic plusargs] \
        [list integrator_log $dir/transistor_integrator.txt hold_presets 1]]
    dict set transistor_logic integrator_log $dir/transistor_integrator.txt
    lassign [closed_deck $corner $includes [dict get $corner top] [dict get $corner ring_prefix] $transistor_logic \
        [dict create name transistor schedule $schedule]] deck transistor_compare transistor_end
    spice::write_file $dir/transistor.cir $deck

    lassign [spice::run_together [list [list $dir/settling.cir $dir/settling.log $init] \
        [list $dir/transistor.cir $dir/transistor.log]]] settling_cpu transistor_cpu

    # settling figures
    set settling_natural [check_restart $corner $dir/settling.log]
    set settling [evaluate_settling $corner $compare_time $settling_end $step]
    write_cycles $dir/settling_cycles.txt [read_integrator $dir/settling_integrator.txt] \
        [dict get $settling tracked] [dict get $settling errors] $compare_time

    # transistor figures
    set transistor_natural [check_restart $corner $dir/transistor.log $schedule]
    set start [start_figures $corner $transistor_compare transistor]
    dict set start handover [handover_time $dir/transistor.log]
    check_held_start $start [dict get $start handover] [edge_time [expr {[set loop::natural_edge] - 1}] $schedule] \
        [dict get $ring band] [driven_fine [dict get $ring fine] [dict get $ring fraction]] $step
    set transistor [evaluate $corner $transistor_compare $transistor_end $step transistor]
    set checks [transistor_checks $corner $transistor $transistor_compare $transistor_end transistor $transistor_logic]
    set margin [lock_margin [dict get $transistor lock_cycle]]
    set transistor_locked [expr {[dict get $transistor locked] && [dict get $checks count_errors] == 0
        && [dict get $checks correction_right] && $margin >= [set loop::lock_spare]}]

    set locked [expr {[dict get $settling locked] && $transistor_locked}]
    spice::figure locked $locked %d
    spice::figure settling_locked [dict get $settling locked] %d
    spice::figure settling_lock_held [dict get $settling lock_held] %d
    spice::figure settling_lock_cycle [dict get $settling lock_cycle]
    spice::figure settling_final_error_ps [expr {[dict get $settling worst_error] * 1e12}]
    spice::figure settling_track_exits [dict get $settling track_exits] %d
    spice::figure settling_lost_lock [dict get $settling lost_lock] %d
    spice::figure settling_restart_error_ps [expr {$settling_natural * 1e12}]
    spice::figure settling_cpu_seconds $settling_cpu %.0f
    spice::figure transistor_locked $transistor_locked %d
    spice::figure transistor_lock_held [dict get $transistor lock_held] %d
    spice::figure transistor_lock_cycle [dict get $transistor lock_cycle]
    spice::figure transistor_lock_margin_cycles $margin %.2f
    spice::figure transistor_final_error_ps [expr {[dict get $transistor worst_error] * 1e12}]
    spice::figure transistor_period_error_pct [expr {[dict get $transistor period_error] * 100}]
    spice::figure transistor_count_errors [dict get $checks count_errors] %d
    spice::figure transistor_correction_right [dict get $checks correction_right] %d
    lassign [dict get $checks moves] first_move second_move
    spice::figure transistor_first_move $first_move %d
    spice::figure transistor_second_move $second_move %d
    spice::figure transistor_restart_error_ps [expr {$transistor_natural * 1e12}]
    spice::figure transistor_cpu_seconds $transistor_cpu %.0f
    spice::figure transistor_compare_ns [expr {$transistor_compare * 1e9}] %.1f
    spice::figure transistor_handover_ns [expr {[dict get $start handover] * 1e9}] %.3f
    spice::figure transistor_start_band [dict get $start band] %d
    spice::figure transistor_start_fine [dict get $start fine] %d
    spice::figure transistor_start_integrator [dict get $start integrator] %.6f
    spice::figure transistor_start_mhz [expr {[dict get $start later] / 1e6}] %.4f
    spice::figure transistor_start_drift_ps [expr {[dict get $start drift] * 1e12}] %.3f
    spice::figure transistor_first_error_ps [expr {[lindex [dict get $transistor errors] 0] * 1e12}] %.2f
    spice::figure period_pp_ps [expr {[dict get $transistor period_pp] * 1e12}]
    spice::figure gain_register $gain %d
    spice::figure tdc_step_ps [expr {$step * 1e12}]
    return [dict create settling $settling transistor $transistor checks $checks start $start]
}
