package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root tools plant_tables.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plant_tables.[pid]]
file mkdir $scratch

::tcltest::testConstraint iverilog [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

proc good {corner} {
    file join $::here cases band_table_$corner.txt
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the tt table with one edit, written to the scratch folder
proc edited {name script} {
    set lines [split [string trimright [slurp [good tt]] \n] \n]
    set lines [apply [list lines $script] $lines]
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc row_of {lines band} {
    lsearch -regexp $lines "^ *$band "
}

# the tool on three tables into a fresh folder, its message on failure
proc plant_tables {tt ss ff} {
    set output [file join $::scratch output]
    file delete -force $output
    file mkdir $output
    if {[catch {exec tclsh $::tool -output $output $tt $ss $ff} message]} {
        return -code error $message
    }
    return $output
}

proc written {} {
    lsort [glob -nocomplain -tails -directory [file join $::scratch output] *]
}

# known answer and provenance
test known-ends {a band's ends reach the plant file exactly, in Hz} -body {
    set output [plant_tables [good tt] [good ss] [good ff]]
    regexp -all -inline -line {^band 17 .*$} [slurp [file join $output plant_tt.txt]]
} -result {{band 17 780300000 834920000}}

test every-band {each plant file holds the 64 bands in order} -body {
    set output [plant_tables [good tt] [good ss] [good ff]]
    lmap corner {tt ss ff} {
        set bands [regexp -all -inline -line {^band (\d+) } [slurp [file join $output plant_$corner.txt]]]
        expr {[lmap {line band} $bands { set band }] eq [lsearch -all [lrepeat 64 x] x]}
    }
} -result {1 1 1}

test carry-kept {a carry that rises is written as the table has it} -body {
    set output [plant_tables [good tt] [good ss] [good ff]]
    regexp -all -inline -line {^band 3[12] .*$} [slurp [file join $output plant_tt.txt]]
} -result {{band 31 547420000 585740000} {band 32 548510000 586910000}}

test three-corners {each corner names its table, that table's run and the tdc run} -body {
    set output [plant_tables [good tt] [good ss] [good ff]]
    set run [string range [lindex [split [slurp [good tt]] \n] 0] 2 end]
    lmap corner {tt ss ff} {
        set lines [lrange [split [slurp [file join $output plant_$corner.txt]] \n] 0 2]
        expr {$lines eq [list \
            "# written by tools/plant_tables.tcl from tests/cases/band_table_$corner.txt" \
            "# band table run: $run" \
            "# tdc step and offset at $corner from the sign-off run of commit 14e4f9f"]}
    }
} -result {1 1 1}

test tdc-figures {step, taps and first code of each corner} -body {
    set output [plant_tables [good tt] [good ss] [good ff]]
    lmap corner {tt ss ff} {
        regexp -all -inline -line {^(?:tdc_step|tdc_taps|first_code) .*$} [slurp [file join $output plant_$corner.txt]]
    }
} -result {{{tdc_step 2.7600e-11} {tdc_taps 24} {first_code 1.42}} {{tdc_step 3.5910e-11} {tdc_taps 24} {first_code 1.53}} {{tdc_step 2.0670e-11} {tdc_taps 24} {first_code 1.64}}}

# malformed tables
test missing-file {a table that does not exist fails} -body {
    plant_tables [file join $scratch absent.txt] [good ss] [good ff]
} -returnCodes error -match glob -result {plant_tables: no band table */absent.txt}

test missing-band {a table without band 17 fails} -body {
    plant_tables [edited missing_band { lreplace $lines [row_of $lines 17] [row_of $lines 17] }] [good ss] [good ff]
} -returnCodes error -match glob -result {plant_tables: *missing_band.txt: no row for band 17}

test one-end {a row read at fine 0 only fails} -body {
    plant_tables [edited one_end {
        lset lines [row_of $lines 17] "17    780.30         -  1.230  0.735      -      -"
    }] [good ss] [good ff]
} -returnCodes error -match glob -result {plant_tables: *one_end.txt line 21: band 17 has no reading at fine 255, *}

test garbled {a number with a letter in it fails} -body {
    plant_tables [edited garbled { lset lines [row_of $lines 17] [string map {780.30 78O.30} [lindex $lines [row_of $lines 17]]] }] \
        [good ss] [good ff]
} -returnCodes error -match glob -result {plant_tables: *garbled.txt line 21: "78O.30" in band 17 is not a number}

test wrong-way {a band whose frequency falls with the fine code fails} -body {
    plant_tables [edited wrong_way {
        lset lines [row_of $lines 17] "17    834.92    780.30  1.230  0.735  1.232  0.733"
    }] [good ss] [good ff]
} -returnCodes error -match glob -result {plant_tables: *wrong_way.txt line 21: band 17 falls from 834.92 MHz at fine 0 to 780.30 MHz at fine 255}

test no-run {a table that opens with the corner line fails} -body {
    plant_tables [edited no_run { lrange $lines 1 end }] [good ss] [good ff]
} -returnCodes error -match glob -result {plant_tables: *no_run.txt: no line naming the run *}

test wrong-corner {a table of another corner fails} -body {
    plant_tables [good tt] [good tt] [good ff]
} -returnCodes error -match glob -result {plant_tables: *band_table_tt.txt: the table is of corner tt, not ss}

test nothing-written {a failed table leaves no plant file behind} -body {
    catch {plant_tables [good tt] [good ss] [edited no_run { lrange $lines 1 end }]}
    written
} -result {}

# the logic bench's reader on the tool's output with one edit
set bench [file join $scratch logic_bench]
if {[::tcltest::testConstraint iverilog]} {
    exec iverilog -g2012 -o $bench -s logic_bench -I [file join $root benches logic] \
        {*}[lsort [glob -directory [file join $root rtl] *.sv]] [file join $root benches logic logic_bench.sv] 2>@1
}

proc bench_on {name script} {
    set output [plant_tables [good tt] [good ss] [good ff]]
    set lines [split [string trimright [slurp [file join $output plant_tt.txt]] \n] \n]
    set lines [apply [list lines $script] $lines]
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec vvp -n $::bench +tables=$path} log
    return [regexp -inline {logic_bench: [^\n]*} $log]
}

test bench-one-end {the bench refuses a band line with one end} -constraints iverilog -body {
    bench_on plant_one_end { lmap line $lines { regsub {^(band 17 \d+) \d+$} $line {\1} } }
} -match glob -result {{logic_bench: garbled band line in */plant_one_end.txt}}

test bench-wrong-way {the bench refuses a band whose ends run the wrong way} -constraints iverilog -body {
    bench_on plant_wrong_way { lmap line $lines { regsub {^band 17 (\d+) (\d+)$} $line {band 17 \2 \1} } }
} -match glob -result {{logic_bench: garbled band line in */plant_wrong_way.txt}}

test bench-missing-band {the bench refuses a table without band 17} -constraints iverilog -body {
    bench_on plant_missing_band { lsearch -all -inline -not $lines "band 17 *" }
} -match glob -result {{logic_bench: incomplete plant table */plant_missing_band.txt}}

file delete -force $scratch
# cleanupTests would zero the counts the exit status needs
puts [format "plant_tables.test:\tTotal\t%d\tPassed\t%d\tSkipped\t%d\tFailed\t%d" \
    $::tcltest::numTests(Total) $::tcltest::numTests(Passed) $::tcltest::numTests(Skipped) $::tcltest::numTests(Failed)]
exit [expr {$::tcltest::numTests(Failed) > 0}]
