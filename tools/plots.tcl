source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib spice.tcl]
source [file join [file dirname [info script]] .. benches lib tdc_decode.tcl]
source [file join [file dirname [info script]] .. benches lib loop.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/doc/plots
set work $root/build/plots
file mkdir $out $work

proc require {path} {
    if {![file isfile $path]} {
        error "plots: no $path; run the bench first (make vco, make loop-full)"
    }
    return $path
}

# the newer of a whole sign-off run and a single bench run
proc latest {bench corner file} {
    global root
    set best {}
    foreach run [list euclase euclase.sim.$bench] {
        set path $root/build/signoff/$run/spec/$bench/$corner/$file
        if {[file isfile $path] && ($best eq {} || [file mtime $path] > [file mtime $best])} {
            set best $path
        }
    }
    return [require [expr {$best eq {} ? "$root/build/signoff/euclase.sim.$bench/spec/$bench/$corner/$file" : $best}]]
}

# the run's recorded commit, else the checkout's own, for a title
proc run_label {path} {
    global root
    set run [file dirname [file dirname [file dirname [file dirname $path]]]]
    set report [file join $run report.json]
    if {[file isfile $report]} {
        set channel [open $report]
        set text [read $channel]
        close $channel
        if {[regexp {"commit"\s*:\s*"([0-9a-fA-F]{7,40})"} $text -> commit]} {
            set commit [string range $commit 0 6]
        }
    }
    if {![info exists commit] && [catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "plots: $run records no commit and $root is not a git checkout"
    }
    if {[file tail $run] eq "euclase"} {
        return "sign-off run of commit $commit"
    }
    return "bench run of commit $commit"
}

proc gnuplot {script} {
    global work
    spice::write_file $work/plot.gp $script
    exec gnuplot $work/plot.gp 2>@ stderr
}

# band tables at the three corners, as make vco-table recorded them
proc recorded_run {path} {
    set channel [open [require $path]]
    set first [gets $channel]
    close $channel
    if {![regexp {in the (run of commit [0-9a-f]+)} $first -> run]} {
        error "plots: $path does not name its run in its first line"
    }
    return $run
}
set runs [lsort -unique [lmap corner {tt ss ff} {recorded_run $root/doc/tables/band_table_$corner.txt}]]
set series {}
foreach corner {tt ss ff} colour {#1f77b4 #d62728 #2ca02c} {
    set path $root/doc/tables/band_table_$corner.txt
    lappend series "'$path' using 1:2 with lines lw 1.5 lc rgb '$colour' title '$corner fine 0'" \
        "'$path' using 1:3 with lines lw 1.5 dt 2 lc rgb '$colour' title '$corner fine 255'"
}
gnuplot "set terminal pngcairo size 760,460 font ',10'
set output '$out/band_table.png'
set title 'Band table, fine code 0 and 255 (schematic, make vco-table, [join $runs {, }])'
set xrange \[0:63\]
set xlabel 'band code'
set ylabel 'frequency (MHz)'
set grid
set key top right
set arrow from graph 0, first 400 to graph 1, first 400 nohead dt 3
set arrow from graph 0, first 800 to graph 1, first 800 nohead dt 3
plot [join $series {, }]
"
if {[lindex $argv 0] eq "band"} {
    puts "band table plot written to $out"
    exit 0
}

# lock transient of the transistor loop at tt
set errors [latest loop tt phase_error.txt]
set columns [measure::read_columns [require [file join [file dirname $errors] loop_codes.data]] 24]
set times [lindex $columns 0]
set columns [lrange $columns 1 end]
set lines {}
set stride [expr {max(1, [llength $times] / 4000)}]
for {set index 0} {$index < [llength $times]} {incr index $stride} {
    set code 0
    for {set unit 0} {$unit < 15} {incr unit} {
        if {[lindex $columns $unit $index] > 0.9} {
            incr code 16
        }
    }
    foreach bit {0 1 2 3} weight {1 2 4 8} {
        if {[lindex $columns [expr {15 + $bit}] $index] > 0.9} {
            incr code $weight
        }
    }
    lappend lines "[lindex $times $index] $code"
}
spice::write_file $work/fine_code.txt "[join $lines \n]\n"
set first_edge [loop::edge_time $loop::natural_edge]
gnuplot "set terminal pngcairo size 800,520 font ',10'
set output '$out/lock_transient_tt.png'
set multiplot layout 2,1 title 'Closed loop on transistors at tt, 800 MHz, 200 ps start (schematic, loop bench, [run_label $errors])'
set grid
set xrange \[0:41\]
set ylabel 'phase error (ps)'
unset xlabel
plot '$errors' using 1:2 with linespoints pt 7 ps 0.5 notitle
set ylabel 'fine code'
set xlabel 'reference cycles from the first comparison in track'
plot '$work/fine_code.txt' using ((\$1 - $first_edge) / $loop::reference_period):2 with steps notitle
unset multiplot
"
puts "plots written to $out"
