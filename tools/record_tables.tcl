# copies the whole band tables and the supply pushing of a vco-table run into doc/tables, naming the commit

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

# pushing figures of the table, with unit and quantity
set pushing {
    phase0_delay_ps             ps     "phase[0] buffer's delay after the ring's crossing"
    push_ring_mhz_per_v         MHz/V  "ring frequency against the ring's supply"
    push_ring_delay_ps_per_v    ps/V   "phase[0] delay against the ring's supply"
    push_buffer_mhz_per_v       MHz/V  "ring frequency against the buffers' supply"
    push_buffer_delay_ps_per_v  ps/V   "phase[0] delay against the buffers' supply"
    push_bias_mhz_per_v         MHz/V  "ring frequency against var_bias's supply"
    push_bias_delay_ps_per_v    ps/V   "phase[0] delay against var_bias's supply"
    vk_v                        V      "vk"
    vk_move_mv                  mV     "vk's move under the bench's current"
    vk_mhz_per_v                MHz/V  "ring frequency against vk"
    vk_supply_ratio             V/V    "vk against the ring's supply"
    push_ring_vk_mhz_per_v      MHz/V  "ring's supply pushing through vk"
    push_ring_vk_share_pct      %      "share of the ring's supply pushing through vk"
}

# every corner is read before any file is written
set tables {}
set figures {}
foreach corner {tt ss ff} {
    set log $run/spec/vco/$corner/command.log
    if {![file isfile $log] || ![regexp -line {^cpu_seconds = } [exec cat $log]]} {
        error "record_tables: the bench at $corner did not reach its last figure ($log)"
    }
    set text [exec cat $log]
    foreach {name unit quantity} $pushing {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]
                || ![string is double -strict $value] || !($value < Inf && $value > -Inf)} {
            error "record_tables: $log has no figure $name"
        }
        dict set figures $name $corner $value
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
    dict set tables $corner $lines
}

set origin "written by make vco-table (benches/vco.tcl with VCO_TABLE=full) in the run of commit $commit, schematic with wire estimates"
foreach corner {tt ss ff} {
    set out [open $root/doc/tables/band_table_$corner.txt w]
    puts $out "# whole band table at $corner, $origin"
    puts $out [join [dict get $tables $corner] \n]
    close $out
}

set out [open $root/doc/tables/supply_pushing.txt w]
puts $out "# supply pushing at the 800 MHz code, $origin"
puts $out "# each supply stepped up in turn, then vk alone moved by a current from the bench"
puts $out [format "# %-26s %9s %9s %9s  %-6s %s" figure tt ss ff unit quantity]
foreach {name unit quantity} $pushing {
    puts $out [format "%-28s %9s %9s %9s  %-6s %s" $name {*}[dict values [dict get $figures $name]] $unit $quantity]
}
close $out
puts "band tables and supply pushing of commit $commit written to $root/doc/tables"
