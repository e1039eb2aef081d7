source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib tdc_decode.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

set root [pwd]
set corner [spice::corner]
set dir [dict get $corner dir]
dict set corner run_dir $dir
dict set corner max_step 6.25p

# two-run form unless the one run of 40 transistor cycles is asked for
set form two_run
if {[info exists ::env(LOOP_FORM)]} {
    set form $::env(LOOP_FORM)
}
loop::use_form $form

# reference run on request
if {[info exists ::env(LOOP_REFERENCE)]} {
    if {$::env(LOOP_REFERENCE) ne "1"} {
        error "LOOP_REFERENCE is \"$::env(LOOP_REFERENCE)\", expected 1 or unset"
    }
    set loop::early_period $loop::reference_early_period
    set loop::held_period $loop::reference_early_period
}

# ring and detector fits
set includes [list [dict get $corner header] [dict get $corner netlist] [spice::cell_library] $root/analog/euclase_pll.sp]
dict set corner top [loop::top_instance]
dict set corner ring_prefix xpll.
dict set corner fit_top [loop::fit_top $root]

set ring [loop::fit_ring $corner $includes]
set step [loop::tdc_step $corner $includes]
lassign [loop::gain_register [dict get $ring lsb_relative] $step] k gain
set fit_seconds [spice::child_cpu_seconds]
spice::figure band [dict get $ring band] %d
spice::figure fine_preset [dict get $ring exact] %.2f
spice::figure lsb_khz [expr {[dict get $ring lsb_hz] / 1e3}]
spice::figure bend_hz [dict get $ring bend]
spice::figure divider_delay_ps [expr {[dict get $ring divider_delay] * 1e12}]
spice::figure fit_cpu_seconds $fit_seconds %.0f

# closed loop
set logic [loop::logic_ports]
dict set logic vvp [loop::compile_logic $root $dir loop_harness {}]
dict set logic plusargs [loop::presets $ring $gain]
if {$form eq "one_run"} {
    dict set logic plusargs [concat [dict get $logic plusargs] [list integrator_log $dir/loop_integrator.txt]]
    dict set logic integrator_log $dir/loop_integrator.txt
    set result [loop::run_closed $corner $includes [dict get $corner top] [dict get $corner ring_prefix] $logic $step $gain]
    spice::figure power_mw [expr {[dict get $result power] * 1e3}]
} else {
    set result [loop::run_two $corner $includes $root $logic $ring $step $gain]
    spice::figure power_mw [expr {[dict get $result transistor power] * 1e3}]
}
spice::figure cpu_seconds [spice::child_cpu_seconds] %.0f
