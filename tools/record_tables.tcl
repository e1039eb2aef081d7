# copies the whole band tables of a vco-table run into doc/tables, naming the commit

set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc != 2} {
    error "usage: tclsh tools/record_tables.tcl RUN_FOLDER COMMIT"
}
lassign $argv run commit

# a recorded table must name the netlist and bench it came from
set dirty [exec git -C $root status --porcelain -- analog benches/vco.tcl benches/lib]
if {$dirty ne ""} {
    error "record_tables: the circuits or the oscillator bench have uncommitted changes:\n$dirty"
}
if {[catch {exec git -C $root diff --quiet $commit -- analog benches/vco.tcl benches/lib}]} {
    error "record_tables: the circuits or the oscillator bench changed since commit $commit, where the run started"
}
set commit [exec git -C $root rev-parse --short=7 $commit]

foreach corner {tt ss ff} {
    set log $run/spec/vco/$corner/command.log
    if {![file isfile $log] || ![regexp -line {^cpu_seconds = } [exec cat $log]]} {
        error "record_tables: the bench at $corner did not reach its last figure ($log)"
    }
    set path $run/spec/vco/$corner/vco_band_table.txt
    if {![file isfile $path]} {
        error "record_tables: no $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set bands {}
    foreach line $lines {
        if {[string match "#*" $line]} {
            continue
        }
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] != 7 || "-" in $cells} {
            error "record_tables: $path row \"$line\" lacks a fine end"
        }
        lappend bands [lindex $cells 0]
    }
    set expected {}
    for {set band 0} {$band < 64} {incr band} { lappend expected $band }
    if {[lmap band $bands {scan $band %d}] ne $expected} {
        error "record_tables: $path does not hold every band from 0 to 63"
    }

    set out [open $root/doc/tables/band_table_$corner.txt w]
    puts $out "# whole band table at $corner, written by make vco-table (benches/vco.tcl with VCO_TABLE=full) in the run of commit $commit, schematic with wire estimates"
    puts $out [join $lines \n]
    close $out
}
puts "band tables of commit $commit written to $root/doc/tables"
