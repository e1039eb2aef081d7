package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]

# pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime cutime cstime ...
set record "4242 (tcl sh) x) R 1 4242 4242 0 -1 4194560 900 12000 0 3 17 5 250 50 20 0 1 0 100"

test cpu-1 {children times summed at the given tick} -body {
    spice::child_cpu_seconds $record 100
} -result 3.0

test cpu-2 {own times are not counted} -body {
    spice::child_cpu_seconds [string map {" 17 5 250 50 " " 900 900 250 50 "} $record] 100
} -result 3.0

test cpu-3 {the tick rate divides the sum} -body {
    spice::child_cpu_seconds [string map {" 250 50 20 " " 50 250 20 "} $record] 50
} -result 6.0

test cpu-4 {a record cut short fails} -body {
    spice::child_cpu_seconds "4242 (tclsh) R 1 4242" 100
} -returnCodes error -match glob -result {*unreadable*}

test cpu-5 {a garbled record fails} -body {
    spice::child_cpu_seconds "no command field" 100
} -returnCodes error -match glob -result {*no command field*}

test cpu-6 {a bad tick fails} -body {
    spice::child_cpu_seconds $record 0
} -returnCodes error -match glob -result {*unreadable*}

# the child spins on its own CPU count, so a loaded machine can't shorten it
test cpu-7 {a child that spins for half a second of CPU is counted} -body {
    set before [spice::child_cpu_seconds]
    exec [info nameofexecutable] << {
        set ticks [exec getconf CLK_TCK]
        proc own_cpu {ticks} {
            set handle [open /proc/self/stat]
            set record [read $handle]
            close $handle
            set fields [split [string range $record [expr {[string last ")" $record] + 2}] end]]
            return [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]
        }
        while {[own_cpu $ticks] < 0.5} {}
    }
    set spent [expr {[spice::child_cpu_seconds] - $before}]
    expr {$spent > 0.3 && $spent < 1.5}
} -result 1

# log check
set cases [file join $here cases]
proc case_log {name} {
    return [spice::read_file [file join $::cases spice_$name.log]]
}
set good [case_log good]

test log-1 {a finished run with a stop and resume is clean} -body {
    spice::log_failure $good
} -result {}

test log-2 {an aborted run fails on its first abort line} -body {
    spice::log_failure [case_log aborted]
} -match glob -result {doAnalyses: TRAN:  Timestep too small;*}

test log-3 {a run cut short fails} -body {
    spice::log_failure [case_log truncated]
} -result {no closing note, the log is cut short}

test log-4 {an empty log fails} -body {
    spice::log_failure [case_log empty]
} -result {empty log}

test log-5 {a failed measure fails} -body {
    spice::log_failure [case_log measure]
} -match glob -result {Error: measure  tdiv*}

test log-6 {each failure line fails the clean log on its own} -body {
    set missed {}
    foreach line {
        { tran simulation(s) aborted}
        {doAnalyses: iteration limit reached}
        {Warning: Timestep too small at 4e-07}
        {singular matrix:  check node xpll.vctrl}
        { meas tran tdiv when v(div_clk)=0.9 rise=1 failed!}
        {Could not find include file sky130.lib}
        {Unknown subckt: xpll}
        {vdda is not defined}
        {Unable to open /tmp/run/loop_harness}
        {FATAL: vvp exited}
        {mismatched XSPICE/co-simulator ports}
    } {
        set text [string map [list "tran simulation interrupted\n" "tran simulation interrupted\n$line\n"] $good]
        if {[spice::log_failure $text] ne $line} {
            lappend missed $line
        }
    }
    set missed
} -result {}

test log-7 {the closing note of a run that quits is clean} -body {
    spice::log_failure [string map {"Note: Simulation executed from .control section" "ngspice-45 done"} $good]
} -result {}

test log-8 {a pause line with more after it fails} -body {
    spice::log_failure [string map {"pause requested" "pause requested, then TRAN: no convergence"} $good]
} -match glob -result {doAnalyses: pause requested, then*}

# measures read from the log
test measured-1 {a measure is read from its line} -body {
    spice::measured [file join $cases spice_good.log] tdiv
} -result 2.845721e-07

test measured-2 {a failed measure is an error} -body {
    spice::measured [file join $cases spice_measure.log] tdiv
} -returnCodes error -match glob -result {measure tdiv missing or failed*}

test measured-3 {a measure that is not there is an error, even under a longer name} -body {
    spice::measured [file join $cases spice_good.log] tre
} -returnCodes error -match glob -result {measure tre missing or failed*}

test measured-4 {nan and inf are errors} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spice-test-[pid]]
    file mkdir $scratch
} -body {
    set results {}
    foreach field {nan inf -inf} {
        spice::write_file $scratch/nan.log "tref                =  $field\n"
        lappend results [catch {spice::measured $scratch/nan.log tref}]
    }
    set results
} -cleanup {
    file delete -force $scratch
} -result {1 1 1}

# run, with a stand-in for ngspice that prints its deck as the log and exits with $FAKE_STATUS
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spice-run-[pid]]
file mkdir $scratch/bin
spice::write_file $scratch/bin/ngspice "#!/bin/sh\ncat \"\$2\"\nexit \${FAKE_STATUS:-0}\n"
file attributes $scratch/bin/ngspice -permissions 0755
set saved_path $env(PATH)
set env(PATH) $scratch/bin:$env(PATH)

proc fake_run {name status} {
    set ::env(FAKE_STATUS) $status
    return [spice::run [file join $::cases spice_$name.log] $::scratch/run.log]
}

test run-1 {a clean run returns its seconds} -body {
    string is double -strict [fake_run good 0]
} -result 1

test run-2 {an aborted run fails whatever its exit status} -body {
    list [catch {fake_run aborted 0} message] [string match {*Timestep too small*} $message] \
        [catch {fake_run aborted 1}]
} -result {1 1 1}

test run-3 {a run cut short fails} -body {
    fake_run truncated 0
} -returnCodes error -match glob -result {*cut short*}

test run-4 {an empty log fails} -body {
    fake_run empty 0
} -returnCodes error -match glob -result {*empty log*}

test run-5 {a non-zero exit without the control block's note fails} -body {
    spice::write_file $scratch/quit.log [string map {"Note: Simulation executed from .control section" "ngspice-45 done"} $good]
    set env(FAKE_STATUS) 3
    spice::run $scratch/quit.log $scratch/run.log
} -returnCodes error -match glob -result {*child process exited abnormally*}

test together-1 {runs side by side give one cpu figure each} -body {
    set env(FAKE_STATUS) 0
    set cpu [spice::run_together [list [list $cases/spice_good.log $scratch/one.log] [list $cases/spice_good.log $scratch/two.log]]]
    list [llength $cpu] [string is double -strict [lindex $cpu 0]] [file exists $scratch/two.log]
} -result {2 1 1}

test together-2 {a failed run among good ones fails, named} -body {
    set env(FAKE_STATUS) 0
    spice::run_together [list [list $cases/spice_good.log $scratch/one.log] [list $cases/spice_aborted.log $scratch/two.log]]
} -returnCodes error -match glob -result {*spice_aborted.log failed*Timestep too small*}

test together-3 {a start-up folder reaches its own run only} -body {
    set env(FAKE_STATUS) 0
    spice::write_file $scratch/bin/ngspice "#!/bin/sh\ncat \"\$2\"\necho init=\$SPICE_USERINIT_DIR\nexit 0\n"
    set saved_init [expr {[info exists env(SPICE_USERINIT_DIR)] ? $env(SPICE_USERINIT_DIR) : ""}]
    set env(SPICE_USERINIT_DIR) /signoff/init
    spice::run_together [list [list $cases/spice_good.log $scratch/one.log $scratch/own] [list $cases/spice_good.log $scratch/two.log]]
    list [regexp -line {^init=(.*)$} [spice::read_file $scratch/one.log] -> first] $first \
        [regexp -line {^init=(.*)$} [spice::read_file $scratch/two.log] -> second] $second $env(SPICE_USERINIT_DIR)
} -cleanup {
    spice::write_file $scratch/bin/ngspice "#!/bin/sh\ncat \"\$2\"\nexit \${FAKE_STATUS:-0}\n"
    if {$saved_init eq ""} {unset -nocomplain env(SPICE_USERINIT_DIR)} else {set env(SPICE_USERINIT_DIR) $saved_init}
} -result [list 1 [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spice-run-[pid]]/own 1 /signoff/init /signoff/init]

test log-9 {a parameter ngspice does not know fails} -body {
    spice::log_failure "Warning: Model issue on line 3 : .model settling ... unrecognized parameter (ratoi) - ignored\n$good"
} -match glob -result {*unrecognized parameter*}

set env(PATH) $saved_path
unset env(FAKE_STATUS)
file delete -force $scratch

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
