package provide logic_log 1.0

namespace eval logic_log {}

# the one count a testbench printed as "name = N", for a log that must hold it exactly once
proc logic_log::count {text name} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no \"$name = N\" in the log"
    }
    if {[llength $values] > 1} {
        error "\"$name\" printed [llength $values] times in the log"
    }
    set value [lindex $values 0]
    if {![string is integer -strict $value] || $value < 0} {
        error "\"$name = $value\" is not a count"
    }
    return $value
}

# a run that reached its end: the simulator's $finish and no fatal or error line
proc logic_log::finished {text} {
    if {[regexp -line {^(FATAL|ERROR|VVP error)} $text]} {
        return 0
    }
    return [regexp {\$finish called} $text]
}
