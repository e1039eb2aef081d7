#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

# run settings
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set run_dir [setting SIGNOFF_DIR]
set corner [setting SIGNOFF_CORNER]
set vdd [measure::number [setting SIGNOFF_VDD] SIGNOFF_VDD]
set cells [file join [setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach path [list $header $netlist $cells] {
    if {![file isfile $path]} {
        error "no file $path"
    }
}
file mkdir $run_dir

# divider clock at 1.1 times the top band
array set div_frequencies {tt 1.43e9 ss 1.2e9 ff 1.9e9}
if {![info exists div_frequencies($corner)]} {
    error "no divider clock frequency for corner $corner"
}

set phase_frequency 800e6
set source_resistance 1k
set cycles_settle 4
set cycles_measure 8

# ring stand-in
proc ring_sources {frequency cm amplitude} {
    set lines {}
    for {set k 1} {$k <= 3} {incr k} {
        set phase [expr {-60.0 * ($k - 1)}]
        lappend lines "vs${k}p src${k}p 0 sin($cm $amplitude $frequency 0 0 $phase)"
        lappend lines "vs${k}n src${k}n 0 sin($cm [expr {-$amplitude}] $frequency 0 0 $phase)"
        lappend lines "rs${k}p src${k}p s${k}p $::source_resistance"
        lappend lines "rs${k}n src${k}n s${k}n $::source_resistance"
    }
    return $lines
}

# four inverters and a route
proc phase_loads {out} {
    set lines {}
    for {set i 1} {$i <= 4} {incr i} {
        lappend lines "xload_${out}_$i $out 0 0 vload vload y_${out}_$i sky130_fd_sc_hd__inv_2"
    }
    lappend lines "cw_$out $out 0 200f"
    return $lines
}

# pin current probe
proc pin {name node} {
    return "vpin_$name $node $name 0"
}

# run one deck
proc run_deck {name lines stop step vectors} {
    global run_dir header netlist cells
    set deck [file join $run_dir $name.sp]
    set data [file join $run_dir $name.dat]
    set log [file join $run_dir $name.log]
    file delete -force $data
    set channel [open $deck w]
    puts $channel "* buffer check $name"
    puts $channel ".include $header"
    puts $channel ".include $cells"
    puts $channel ".include $netlist"
    puts $channel [join $lines "\n"]
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "option method=trap"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "tran $step $stop 0 $step"
    puts $channel "wrdata $data [join $vectors { }]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # run in the run folder, where ngspice writes model warnings
    set here [pwd]
    cd $run_dir
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set columns [measure::read_columns $data [expr {[llength $vectors] + 1}]]
    set last [lindex $columns 0 end]
    if {$last < 0.999 * $stop} {
        error "$name stopped at $last s of $stop s (see $log)"
    }
    return $columns
}

proc inside {edges from to} {
    set result {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend result $edge
        }
    }
    return $result
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc difference {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# delay to each output edge
proc delays {input_edges output_edges} {
    set result {}
    foreach output $output_edges {
        set latest {}
        foreach input $input_edges {
            if {$input < $output} {
                set latest $input
            }
        }
        if {$latest eq ""} {
            error "no input crossing before output edge $output"
        }
        lappend result [expr {$output - $latest}]
    }
    return $result
}

proc duty {rises falls} {
    set result {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise && $candidate < $next} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "no falling edge between rises at $rise and $next"
        }
        lappend result [expr {($fall - $rise) / ($next - $rise)}]
    }
    return $result
}

# 10 to 90 percent transition
proc transition {times values low high edge from to} {
    if {$edge eq "rise"} {
        set starts [measure::crossings $times $values $low rise]
        set ends [inside [measure::crossings $times $values $high rise] $from $to]
    } else {
        set starts [measure::crossings $times $values $high fall]
        set ends [inside [measure::crossings $times $values $low fall] $from $to]
    }
    if {[llength $ends] == 0} {
        error "no $edge transition between $from and $to"
    }
    return [mean [delays $starts $ends]]
}

# worst cycle's extremes
proc swing {times values rises} {
    set worst_high Inf
    set worst_low -Inf
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set high -Inf
        set low Inf
        foreach time $times value $values {
            if {$time >= $start && $time <= $stop} {
                set high [expr {max($high, $value)}]
                set low [expr {min($low, $value)}]
            }
        }
        set worst_high [expr {min($worst_high, $high)}]
        set worst_low [expr {max($worst_low, $low)}]
    }
    return [list $worst_low $worst_high]
}

# pin capacitance at the fundamental
proc capacitance {times volts amps frequency from to} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set vr 0.0; set vi 0.0; set ir 0.0; set ii 0.0
    set v_mean 0.0
    set previous {}
    foreach time $times volt $volts amp $amps {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 v0 i0
            set dt [expr {$time - $t0}]
            set c0 [expr {cos($omega * $t0)}]; set s0 [expr {sin($omega * $t0)}]
            set c1 [expr {cos($omega * $time)}]; set s1 [expr {sin($omega * $time)}]
            set vr [expr {$vr + 0.5 * $dt * ($v0 * $c0 + $volt * $c1)}]
            set vi [expr {$vi - 0.5 * $dt * ($v0 * $s0 + $volt * $s1)}]
            set ir [expr {$ir + 0.5 * $dt * ($i0 * $c0 + $amp * $c1)}]
            set ii [expr {$ii - 0.5 * $dt * ($i0 * $s0 + $amp * $s1)}]
        }
        set previous [list $time $volt $amp]
    }
    set magnitude [expr {$vr * $vr + $vi * $vi}]
    if {$magnitude == 0.0} {
        error "no voltage at the fundamental"
    }
    set admittance_imag [expr {($ii * $vr - $ir * $vi) / $magnitude}]
    return [expr {$admittance_imag / $omega}]
}

proc report {name value {scale 1.0} {format %.4g}} {
    puts "$name = [format $format [expr {$value * $scale}]]"
}

# one converter's figures
proc converter {label columns index inp inn out frequency} {
    global vdd
    set times [lindex $columns 0]
    set period [expr {1.0 / $frequency}]
    set from [expr {$::cycles_settle * $period}]
    set to [expr {$from + $::cycles_measure * $period}]
    set vp [lindex $columns [dict get $index $inp]]
    set vn [lindex $columns [dict get $index $inn]]
    set vo [lindex $columns [dict get $index $out]]
    set differential [difference $vp $vn]
    set half [expr {$vdd / 2.0}]

    set in_rises [measure::crossings $times $differential 0.0 rise]
    set in_falls [measure::crossings $times $differential 0.0 fall]
    set out_rises [inside [measure::crossings $times $vo $half rise] $from $to]
    set out_falls [inside [measure::crossings $times $vo $half fall] $from $to]
    if {[llength $out_rises] < $::cycles_measure - 1 || [llength $out_falls] < $::cycles_measure - 1} {
        error "$label: [llength $out_rises] rising and [llength $out_falls] falling output edges in $::cycles_measure cycles"
    }
    set delay_rise [mean [delays $in_rises $out_rises]]
    set delay_fall [mean [delays $in_falls $out_falls]]
    set duty_cycle [mean [duty $out_rises [inside [measure::crossings $times $vo $half fall] $from Inf]]]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set rise_time [transition $times $vo $low $high rise $from $to]
    set fall_time [transition $times $vo $low $high fall $from $to]
    lassign [swing $times $vo $out_rises] out_low out_high
    set cin_p [capacitance $times $vp [lindex $columns [dict get $index i($inp)]] $frequency $from $to]
    set cin_n [capacitance $times $vn [lindex $columns [dict get $index i($inn)]] $frequency $from $to]

    report ${label}_delay_rise_ps $delay_rise 1e12
    report ${label}_delay_fall_ps $delay_fall 1e12
    report ${label}_duty_percent $duty_cycle 100
    report ${label}_rise_ps $rise_time 1e12
    report ${label}_fall_ps $fall_time 1e12
    report ${label}_out_low_v $out_low
    report ${label}_out_high_v $out_high
    report ${label}_cin_p_ff $cin_p 1e15
    report ${label}_cin_n_ff $cin_n 1e15
    return [dict create delay [expr {($delay_rise + $delay_fall) / 2.0}] duty $duty_cycle \
        low $out_low high $out_high cin_p $cin_p cin_n $cin_n]
}

# supply power, measured cycles
proc power {columns index source frequency} {
    set period [expr {1.0 / $frequency}]
    set from [expr {$::cycles_settle * $period}]
    set to [expr {$from + $::cycles_measure * $period}]
    return [measure::average_power [lindex $columns 0] \
        [lindex $columns [dict get $index i($source)]] $::vdd $from $to]
}

# buffers on the ring stand-in
proc buffer_set {frequency} {
    global vdd
    set lines [ring_sources $frequency 1.2 0.4]
    foreach source {vpb vdb vdm vload vbb} {
        lappend lines "v$source $source 0 $vdd"
    }
    lappend lines "xbb nbias vbb 0 buffer_bias"
    set vectors {}
    for {set j 0} {$j < 6} {incr j} {
        set stage [expr {$j % 3 + 1}]
        if {$j < 3} {
            set positive s${stage}p; set negative s${stage}n
        } else {
            set positive s${stage}n; set negative s${stage}p
        }
        lappend lines [pin pb${j}p $positive] [pin pb${j}n $negative]
        lappend lines "xpb$j pb${j}p pb${j}n out$j nbias vpb 0 phase_buffer"
        lappend lines {*}[phase_loads out$j]
        lappend vectors pb${j}p pb${j}n out$j
    }
    lappend lines [pin dbp s1p] [pin dbn s1n]
    lappend lines "xdb dbp dbn div_out nbias vdb 0 div_buffer"
    lappend lines "xdivider_clock div_out 0 0 vload vload divider_clock sky130_fd_sc_hd__inv_4"
    lappend lines "cw_div_out div_out 0 10f"
    lappend vectors dbp dbn div_out
    foreach stage {2 3} {
        lappend lines [pin dm${stage}p s${stage}p] [pin dm${stage}n s${stage}n]
        lappend lines "xdm$stage dm${stage}p dm${stage}n nbias vdm 0 div_buffer_dummy"
        lappend vectors dm${stage}p dm${stage}n
    }

    set index {}
    set names {}
    set column 1
    foreach vector $vectors {
        dict set index $vector $column
        lappend names v($vector)
        incr column
    }
    foreach vector $vectors {
        if {[string match out* $vector] || $vector eq "div_out"} {
            continue
        }
        dict set index i($vector) $column
        lappend names i(vpin_$vector)
        incr column
    }
    foreach source {vpb vdb vdm} {
        dict set index i($source) $column
        lappend names i(v$source)
        incr column
    }
    set stop [expr {($::cycles_settle + $::cycles_measure + 0.5) / $frequency}]
    set step [format %.3g [expr {1.0 / $frequency / 250.0}]]
    return [list $index $names $lines $stop $step]
}

proc check_set {name frequency} {
    lassign [buffer_set $frequency] index names lines stop step
    set columns [run_deck $name $lines $stop $step $names]
    return [list $index $columns]
}

# phase buffers at 800 MHz
lassign [check_set phases_800m $phase_frequency] index columns
set delays {}
set capacitances {}
for {set j 0} {$j < 6} {incr j} {
    set result [converter pb$j $columns $index pb${j}p pb${j}n out$j $phase_frequency]
    lappend delays [dict get $result delay]
    lappend capacitances [dict get $result cin_p] [dict get $result cin_n]
}
set result [converter div $columns $index dbp dbn div_out $phase_frequency]
lappend capacitances [dict get $result cin_p] [dict get $result cin_n]
foreach stage {2 3} {
    set frequency $phase_frequency
    set period [expr {1.0 / $frequency}]
    set from [expr {$cycles_settle * $period}]
    set to [expr {$from + $cycles_measure * $period}]
    foreach side {p n} {
        set value [capacitance [lindex $columns 0] [lindex $columns [dict get $index dm$stage$side]] \
            [lindex $columns [dict get $index i(dm$stage$side)]] $frequency $from $to]
        report dummy${stage}_cin_${side}_ff $value 1e15
        lappend capacitances $value
    }
}
set sorted [lsort -real $delays]
report phase_buffer_delay_spread_ps [expr {[lindex $sorted end] - [lindex $sorted 0]}] 1e12
set sorted [lsort -real $capacitances]
report input_cap_spread_ff [expr {[lindex $sorted end] - [lindex $sorted 0]}] 1e15
report phase_buffer_power_mw [power $columns $index vpb $phase_frequency] 1e3
report div_buffer_power_mw [power $columns $index vdb $phase_frequency] 1e3
report div_dummy_power_mw [power $columns $index vdm $phase_frequency] 1e3

# divider buffer at top frequency
set top $div_frequencies($corner)
lassign [check_set divider_top $top] index columns
set result [converter div_top $columns $index dbp dbn div_out $top]
report div_top_frequency_ghz $top 1e-9
report div_top_power_mw [power $columns $index vdb $top] 1e3
set result [converter pb0_top $columns $index pb0p pb0n out0 $top]

# common-mode ramp at three swings
set frequency $phase_frequency
set cm_low 0.5
set cm_high 1.8
set ramp_start 4e-9
set ramp_stop 64e-9
set lines [list "vpb vpb 0 $vdd" "vload vload 0 $vdd" "vbb vbb 0 $vdd" "xbb nbias vbb 0 buffer_bias" \
    "vcm cm 0 pwl(0 $cm_low $ramp_start $cm_low $ramp_stop $cm_high)"]
set amplitudes {0.25 0.4 0.8}
set vectors {}
foreach amplitude $amplitudes {
    set tag [string map {. _} $amplitude]
    lappend lines "vsp$tag srcp$tag cm sin(0 $amplitude $frequency)"
    lappend lines "vsn$tag srcn$tag cm sin(0 [expr {-$amplitude}] $frequency)"
    lappend lines "rsp$tag srcp$tag inp$tag $source_resistance" "rsn$tag srcn$tag inn$tag $source_resistance"
    lappend lines "xpb$tag inp$tag inn$tag out$tag nbias vpb 0 phase_buffer"
    lappend lines {*}[phase_loads out$tag]
    lappend vectors v(out$tag)
}
set columns [run_deck cm_ramp $lines [expr {$ramp_stop + 4.0 / $frequency}] [format %.3g [expr {1.0 / $frequency / 250.0}]] $vectors]
set times [lindex $columns 0]
set column 1
foreach amplitude $amplitudes {
    set tag [string map {. _} $amplitude]
    set vo [lindex $columns $column]
    incr column
    set rises [inside [measure::crossings $times $vo [expr {$vdd / 2.0}] rise] $ramp_start Inf]
    set falls [measure::crossings $times $vo [expr {$vdd / 2.0}] fall]
    if {[llength $rises] < 10} {
        error "cm ramp at $amplitude V: only [llength $rises] output cycles"
    }
    set duties [duty $rises $falls]
    # good run around 1.2 V
    set good_low {}
    set good_high {}
    foreach rise [lrange $rises 0 end-1] value $duties {
        set level [expr {$cm_low + ($cm_high - $cm_low) * min(1.0, ($rise - $ramp_start) / ($ramp_stop - $ramp_start))}]
        set pass [expr {$value >= 0.45 && $value <= 0.55}]
        if {$pass && $good_low eq ""} {
            set good_low $level
        }
        if {$pass} {
            set good_high $level
        } elseif {$good_low ne "" && $level < 1.2} {
            set good_low {}
            set good_high {}
        } elseif {$good_low ne "" && $level >= 1.2} {
            break
        }
    }
    if {$good_low eq "" || $good_low > 1.2 || $good_high < 1.2} {
        error "cm ramp at $amplitude V: duty outside 45 to 55 percent at 1.2 V"
    }
    report duty_cm_low_${tag}_v $good_low
    report duty_cm_high_${tag}_v $good_high
}
