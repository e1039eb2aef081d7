#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set bands 64
set tdc_taps 24

# tdc figures typed in from the tdc bench's fitted line
set tdc_run "sign-off run of commit 14e4f9f"
set tdc {
    tt {step 27.60e-12 offset_codes 0.58}
    ss {step 35.91e-12 offset_codes 0.47}
    ff {step 20.67e-12 offset_codes 0.36}
}

proc fail {message} {
    puts stderr "plant_tables: $message"
    exit 1
}

proc number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

proc shown {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    return $path
}

# run line, corner line, column line, then one row a band
proc read_band_table {path corner} {
    set name [shown $path]
    if {![file isfile $path]} {
        fail "no band table $name"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    lassign $lines run_line corner_line column_line
    if {![string match "#*" $run_line] || [string match "# corner *" $run_line]
            || [string match "# band *" $run_line] || [string trim [string range $run_line 1 end]] eq ""} {
        fail "$name: no line naming the run that made the table before the corner line"
    }
    if {![regexp {^# corner ([a-z]+),} $corner_line -> named]} {
        fail "$name: line 2 does not name the corner"
    }
    if {$named ne $corner} {
        fail "$name: the table is of corner $named, not $corner"
    }
    if {![string match "# band fmin_mhz fmax_mhz *" $column_line]} {
        fail "$name: line 3 is not the vco bench's column line"
    }

    set table [dict create]
    set line_number 3
    foreach line [lrange $lines 3 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] != 7} {
            fail "$name line $line_number: [llength $cells] columns where a row has 7"
        }
        lassign $cells band f_low f_high
        if {![string is digit -strict $band] || $band >= $::bands} {
            fail "$name line $line_number: band \"$band\" is not a band of 0 to [expr {$::bands - 1}]"
        }
        set band [scan $band %d]
        if {[dict exists $table $band]} {
            fail "$name line $line_number: band $band appears twice"
        }
        foreach cells_of_end [list [lrange $cells 1 1] [lrange $cells 3 4] [lrange $cells 2 2] [lrange $cells 5 6]] \
                end {0 0 255 255} {
            if {"-" in $cells_of_end} {
                fail "$name line $line_number: band $band has no reading at fine $end, and a whole table needs both fine ends"
            }
        }
        foreach cell [lrange $cells 1 end] {
            if {![number $cell]} {
                fail "$name line $line_number: \"$cell\" in band $band is not a number"
            }
        }
        if {$f_low <= 0.0} {
            fail "$name line $line_number: band $band runs at $f_low MHz at fine 0"
        }
        if {$f_high <= $f_low} {
            fail "$name line $line_number: band $band falls from $f_low MHz at fine 0 to $f_high MHz at fine 255"
        }
        dict set table $band [list $f_low $f_high]
    }

    for {set band 0} {$band < $::bands} {incr band} {
        if {![dict exists $table $band]} {
            fail "$name: no row for band $band"
        }
    }
    return [list [string trim [string range $run_line 1 end]] $table]
}

# arguments
set output [file join $root tests cases]
if {[lindex $argv 0] eq "-output"} {
    set output [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] == 0} {
    set argv [lmap corner {tt ss ff} { file join $root doc tables band_table_$corner.txt }]
}
if {[llength $argv] != 3} {
    fail "usage: plant_tables.tcl ?-output folder? ?tt_table ss_table ff_table?"
}
if {![file isdirectory $output]} {
    fail "no output folder $output"
}

# every table is read before any plant file is written
set read {}
foreach corner {tt ss ff} path $argv {
    dict set read $corner [list $path {*}[read_band_table $path $corner]]
}

foreach corner {tt ss ff} {
    lassign [dict get $read $corner] path run table
    dict with tdc $corner {}

    # the logic bench reads taps as |e| / step + 2 - first_code, and offset_codes is the
    # intercept of the tdc bench's fitted line, codes = interval / step + offset_codes
    set first_code [expr {2.0 - $offset_codes}]

    set channel [open [file join $output plant_$corner.txt] w]
    puts $channel "# written by tools/plant_tables.tcl from [shown $path]"
    puts $channel "# band table run: $run"
    puts $channel "# tdc step and offset at $corner from the $tdc_run"
    puts $channel "tdc_step [format %.4e $step]"
    puts $channel "tdc_taps $tdc_taps"
    puts $channel "first_code [format %.2f $first_code]"
    for {set band 0} {$band < $bands} {incr band} {
        lassign [dict get $table $band] f_low f_high
        puts $channel "band $band [format %.0f [expr {$f_low * 1e6}]] [format %.0f [expr {$f_high * 1e6}]]"
    }
    close $channel
}
