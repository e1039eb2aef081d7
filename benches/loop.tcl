source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib tdc_decode.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

set root [pwd]
set corner [spice::corner]
set dir [dict get $corner dir]
dict set corner run_dir $dir
dict set corner max_step 6.25p
set includes [list [dict get $corner header] [dict get $corner netlist] [spice::cell_library] $root/analog/euclase_pll.sp]
dict set corner top [loop::top_instance]
dict set corner ring_prefix xpll.

set ring [loop::fit_ring $corner $includes]
set step [loop::tdc_step $corner $includes]
lassign [loop::gain_register [dict get $ring lsb_relative] $step] k gain

set logic [loop::logic_ports]
dict set logic vvp [loop::compile_logic $root $dir loop_harness {}]
dict set logic plusargs [list band [dict get $ring band] fine [dict get $ring fine] gain $gain bw 8 lock_count 16 ndiv $loop::ratio ctrl 157]
lassign [loop::closed_deck $corner $includes [dict get $corner top] [dict get $corner ring_prefix] $logic] deck compare_time end_time
spice::write_file $dir/loop.cir $deck
set seconds [spice::run $dir/loop.cir $dir/loop.log]
set natural_error [loop::check_restart $corner $dir/loop.log]
set result [loop::evaluate $corner $compare_time $end_time $step]

spice::figure locked [dict get $result locked] %d
spice::figure period_pp_ps [expr {[dict get $result period_pp] * 1e12}]
spice::figure power_mw [expr {[dict get $result power] * 1e3}]
spice::figure final_error_ps [expr {[dict get $result worst_error] * 1e12}]
spice::figure lock_cycle [dict get $result lock_cycle]
spice::figure band [dict get $ring band] %d
spice::figure fine_preset [dict get $ring fine] %d
spice::figure lsb_khz [expr {[dict get $ring lsb_hz] / 1e3}]
spice::figure gain_register $gain %d
spice::figure tdc_step_ps [expr {$step * 1e12}]
spice::figure restart_error_ps [expr {$natural_error * 1e12}]
spice::figure closed_loop_seconds $seconds %.0f
