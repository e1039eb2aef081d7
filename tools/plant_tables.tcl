#!/usr/bin/env tclsh
# writes the logic bench's plant tables from the tt figures of the README and doc/tdc.md
# (schematic with wire estimates, vco and tdc benches of the sign-off run of commit bea801c)

set lowest 304.2e6
set highest 1524e6
set overlap 0.421
set bands 64
set fine_codes 255
set tdc_step 27.17e-12
set tdc_taps 24
set first_code 1.2

# bands are even in ratio; the fine range spans one band step over (1 - overlap)
set ratio [expr {pow($highest / $lowest, 1.0 / ($bands - 1))}]
set band_step [expr {1.0 - 1.0 / $ratio}]
set lsb [expr {$band_step / (1.0 - $overlap) / $fine_codes}]

set out [open [file join [file dirname [info script]] .. tests cases plant_tt.txt] w]
puts $out "lsb_relative [format %.6e $lsb]"
puts $out "tdc_step [format %.4e $tdc_step]"
puts $out "tdc_taps $tdc_taps"
puts $out "first_code $first_code"
for {set band 0} {$band < $bands} {incr band} {
    puts $out "band $band [format %.6e [expr {$highest / pow($ratio, $band)}]]"
}
close $out
