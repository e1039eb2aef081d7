source [file join [file dirname [info script]] lib logic_log.tcl]
source [file join [file dirname [info script]] lib spice.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set dir [spice::setting SIGNOFF_DIR]
file mkdir $dir
set sources [lsort [glob -directory $root/rtl *.sv]]
if {[llength $sources] == 0} {
    error "no logic sources in $root/rtl"
}

proc compile {dir top sources} {
    if {[catch {exec iverilog -g2012 -o $dir/$top -s $top -I $::root/benches/logic {*}$sources \
            >& $dir/$top.compile.log}]} {
        error "iverilog failed on $top: [spice::read_file $dir/$top.compile.log]"
    }
}

# a failed check keeps the run going; a crash, a missing table or a cut log fails the bench
proc simulate {dir top name args} {
    set failed [catch {exec vvp -n $dir/$top {*}$args >& $dir/$name.log}]
    set text [spice::read_file $dir/$name.log]
    if {$failed || ![logic_log::finished $text]} {
        error "$top did not finish: [string range $text end-2000 end]"
    }
    return $text
}

compile $dir logic_bench [concat $sources [list $root/benches/logic/logic_bench.sv]]
compile $dir reset_test [concat $sources [list $root/benches/logic/reset_test.sv]]

# every case on the final ring's plant table of each corner; LOGIC_TABLES may name fewer for a
# tool that reads one table's verdicts, and the sign-off run never sets it
set tables {tt ss ff}
if {[info exists ::env(LOGIC_TABLES)]} {
    set tables $::env(LOGIC_TABLES)
    if {[llength $tables] == 0} {
        error "LOGIC_TABLES is empty"
    }
    foreach corner $tables {
        if {$corner ni {tt ss ff}} {
            error "LOGIC_TABLES names \"$corner\", not one of tt, ss and ff"
        }
    }
}
set checks 0
set failures 0
set listed_failures 0
foreach corner $tables {
    set log [simulate $dir logic_bench logic_bench_$corner +tables=$root/tests/cases/plant_$corner.txt \
        +tables_name=$corner]
    foreach line [split $log "\n"] {
        if {[string match "miss *" $line] || [string match "listed miss *" $line]} {
            puts $line
        }
    }
    incr checks [logic_log::count $log checks]
    incr failures [logic_log::count $log failures]
    incr listed_failures [logic_log::count $log listed_failures]
}
set reset_log [simulate $dir reset_test reset_test]

spice::figure checks $checks %d
spice::figure failures $failures %d
spice::figure listed_failures $listed_failures %d
spice::figure reset_unknowns [logic_log::count $reset_log reset_unknowns] %d
spice::figure cpu_seconds [spice::child_cpu_seconds] %.1f
