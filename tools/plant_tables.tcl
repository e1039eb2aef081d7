#!/usr/bin/env tclsh

# figures typed in from the run's command logs
set run "sign-off run of commit 22f9ca8 (schematic)"
set corners {
    tt {lowest 304.2e6 highest 1523e6 overlap 0.4125 tdc_step 28.08e-12 offset_codes 0.65}
    ss {lowest 232.8e6 highest 1202e6 overlap 0.3755 tdc_step 35.96e-12 offset_codes 0.28}
}
set bands 64
set fine_codes 255
set tdc_taps 24

foreach {corner figures} $corners {
    dict with figures {}

    # bands even in ratio, the fine range one band step over (1 - overlap)
    set ratio [expr {pow($highest / $lowest, 1.0 / ($bands - 1))}]
    set band_step [expr {1.0 - 1.0 / $ratio}]
    set lsb [expr {$band_step / (1.0 - $overlap) / $fine_codes}]

    # the logic bench reads taps as |e| / step + 2 - first_code, and offset_codes is the
    # intercept of the tdc bench's fitted line, codes = interval / step + offset_codes
    set first_code [expr {2.0 - $offset_codes}]

    set out [open [file join [file dirname [info script]] .. tests cases plant_$corner.txt] w]
    puts $out "# written by tools/plant_tables.tcl from the vco and tdc benches at $corner of the $run"
    puts $out "lsb_relative [format %.6e $lsb]"
    puts $out "tdc_step [format %.4e $tdc_step]"
    puts $out "tdc_taps $tdc_taps"
    puts $out "first_code [format %.2f $first_code]"
    for {set band 0} {$band < $bands} {incr band} {
        puts $out "band $band [format %.6e [expr {$highest / pow($ratio, $band)}]]"
    }
    close $out
}
