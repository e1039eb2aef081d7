package provide flow_report 1.0

# figures read from the stock flow's logs and reports, and from the timing script's output
namespace eval flow_report {}

proc flow_report::number {text what} {
    if {![string is double -strict $text] || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: \"$text\" is not a number"
    }
    return $text
}

# setup and hold slack printed by flow/timing.tcl, each exactly once
proc flow_report::slacks {text} {
    set figures [dict create]
    foreach {name key} {setup_slack_ns setup hold_slack_ns hold} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "slacks: [expr {[llength $found] / 2}] lines of $name, expected one"
        }
        set value [number [lindex $found 1] "slacks: $name"]
        # OpenSTA gives an unconstrained design an infinite slack of 1e30
        if {abs($value) >= 1e6} {
            error "slacks: $name = $value, so no path was timed"
        }
        dict set figures $key $value
    }
    return $figures
}

# the least setup and the least hold slack over the corners, corner to figures
proc flow_report::worst {corners} {
    if {[dict size $corners] == 0} {
        error "worst: no corner"
    }
    set worst [dict create]
    dict for {corner figures} $corners {
        foreach key {setup hold} {
            set value [number [dict get $figures $key] "worst: $corner $key"]
            if {![dict exists $worst $key] || $value < [dict get $worst $key]} {
                dict set worst $key $value
            }
        }
    }
    return $worst
}

# violations left by the detailed router: the count after its last iteration
proc flow_report::route_violations {text} {
    set found [regexp -all -inline -line {Number of violations = (\S+?)\.?$} $text]
    if {[llength $found] == 0} {
        error "route_violations: the detailed router printed no count of violations"
    }
    set count [lindex $found end]
    if {![string is integer -strict $count] || $count < 0} {
        error "route_violations: \"$count\" is not a count"
    }
    if {![regexp -line {Complete detail routing} $text]} {
        error "route_violations: the detailed router did not complete"
    }
    return $count
}

# the derate of an SDC, in percent: the smaller of the late factor above one and the early
# factor below one; each must be set exactly once for cell and net delays alike
proc flow_report::derate_pct {text} {
    set factors [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![string match set_timing_derate* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set side {}
        set factor {}
        foreach word [lrange $words 1 end] {
            switch -- $word {
                -late - -early {
                    set side [string range $word 1 end]
                }
                -cell_delay - -net_delay - -data - -clock {
                    error "derate_pct: \"$line\" derates only part of the delays"
                }
                default {
                    if {$factor ne {}} {
                        error "derate_pct: \"$line\" has more than one factor"
                    }
                    set factor [number $word "derate_pct: factor"]
                }
            }
        }
        if {$side eq {} || $factor eq {}} {
            error "derate_pct: \"$line\" gives no side or no factor"
        }
        if {[dict exists $factors $side]} {
            error "derate_pct: the $side derate is set twice"
        }
        dict set factors $side $factor
    }
    foreach side {late early} {
        if {![dict exists $factors $side]} {
            error "derate_pct: no $side derate"
        }
    }
    return [expr {100.0 * min([dict get $factors late] - 1.0, 1.0 - [dict get $factors early])}]
}

# cells and area of the synthesised logic from the flow's synth_stat.txt, whose last count
# of cells is the whole design's, submodules included
proc flow_report::synthesis {text} {
    set found [regexp -all -inline -line {^\s*(\d+)\s+\S+\s+cells\s*$} $text]
    if {[llength $found] == 0} {
        error "synthesis: no cell count in the synthesis report"
    }
    set cells [lindex $found end]
    if {![regexp -line {Chip area for top module '[^']*': (\S+)} $text -> area]} {
        error "synthesis: no top module area in the synthesis report"
    }
    return [list $cells [number $area "synthesis: area"]]
}
