package provide spice 1.0

namespace eval spice {}

proc spice::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# corner from the sign-off variables
proc spice::corner {} {
    set corner [dict create]
    foreach name {HEADER NETLIST DIR CORNER VDD TEMP} {
        dict set corner [string tolower $name] [setting SIGNOFF_$name]
    }
    return $corner
}

proc spice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# first failure in a log
proc spice::log_failure {text} {
    if {[string trim $text] eq ""} {
        return "empty log"
    }
    foreach pattern {
        {[Ee]rror}
        {FATAL}
        {[Tt]imestep too small}
        {singular matrix}
        {aborted}
        {meas.* failed}
        {[Cc]ould not find}
        {[Uu]nknown subckt}
        {is not defined}
        {[Uu]nable to open}
        {mismatched XSPICE/co-simulator}
        {unrecognized parameter}
    } {
        if {[regexp -line -- "^.*$pattern.*$" $text line]} {
            return $line
        }
    }

    # a stop and resume leaves "doAnalyses: pause requested", the one analysis message
    # of a clean run
    foreach line [regexp -all -inline -line -- {^.*doAnalyses.*$} $text] {
        if {![regexp {doAnalyses: pause requested\s*$} $line]} {
            return $line
        }
    }

    # killed run, no closing note
    if {![regexp -line -- {^(Note: Simulation executed from \.control section|ngspice-\S+ done)\s*$} $text]} {
        return "no closing note, the log is cut short"
    }
    return ""
}

# the log is read too, because ngspice exits 0 after many errors in a .control block
proc spice::run {deck log} {
    set started [clock milliseconds]
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    check_run $deck $log $failed $message
    return $seconds
}

proc spice::check_run {deck log failed message} {
    if {![file exists $log]} {
        error "ngspice left no log for $deck"
    }
    set text [read_file $log]
    set problem [log_failure $text]
    if {$problem ne ""} {
        error "ngspice run $deck failed: $problem (see $log)"
    }
    if {$failed && ![regexp {Simulation executed} $text]} {
        error "ngspice run $deck failed: $message (see $log)"
    }
}

# runs side by side, each {deck log ?start-up folder?}; cpu seconds of each
# a run's cpu is read when it is reaped, and runs are reaped in order, so each difference
# of the children's time holds exactly one run
proc spice::run_together {runs} {
    set channels {}
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : {}}]
    foreach run $runs {
        lassign $run deck log init
        if {$init ne ""} {
            set ::env(SPICE_USERINIT_DIR) $init
        }
        lappend channels [open |[list sh -c {exec ngspice -b "$1" > "$2" 2>&1} run $deck $log] r]
        if {$saved ne ""} {
            set ::env(SPICE_USERINIT_DIR) $saved
        } else {
            unset -nocomplain ::env(SPICE_USERINIT_DIR)
        }
    }
    set cpu {}
    set problems {}
    set before [child_cpu_seconds]
    foreach channel $channels run $runs {
        lassign $run deck log
        set failed [catch {close $channel} message]
        set after [child_cpu_seconds]
        lappend cpu [expr {$after - $before}]
        set before $after
        if {[catch {check_run $deck $log $failed $message} problem]} {
            lappend problems $problem
        }
    }
    if {[llength $problems]} {
        error [join $problems "\n"]
    }
    return $cpu
}

# measured value from a log
proc spice::measured {log name} {
    set text [read_file $log]
    if {![regexp -line -- "^$name\\s+=\\s+(\\S+)" $text -> value]
            || ![string is double -strict $value] || [catch {expr {double($value)}} number]
            || !($number < Inf && $number > -Inf)} {
        error "measure $name missing or failed in $log"
    }
    return $value
}

proc spice::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# kit standard cells
proc spice::cell_library {} {
    set path [file join [setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $path]} {
        error "no standard-cell netlist at $path"
    }
    return $path
}

# cpu time of finished children
# read from the kernel's account of this process, so that a run sharing the machine
# still reports its own cost
proc spice::child_cpu_seconds {{stat {}} {ticks {}}} {
    if {$stat eq {}} {
        set stat [read_file /proc/self/stat]
    }
    if {$ticks eq {}} {
        set ticks [exec getconf CLK_TCK]
    }
    set close [string last ")" $stat]
    if {$close < 0} {
        error "child_cpu_seconds: no command field in \"$stat\""
    }
    set fields [string trim [string range $stat [expr {$close + 1}] end]]
    # the state, the record's third field, is field 0 here
    set children_user [lindex $fields 13]
    set children_system [lindex $fields 14]
    if {![string is integer -strict $children_user] || ![string is integer -strict $children_system]
            || ![string is integer -strict $ticks] || $ticks <= 0} {
        error "child_cpu_seconds: unreadable times in \"$stat\""
    }
    return [expr {double($children_user + $children_system) / $ticks}]
}
