source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib tdc_decode.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

# blocks on transistors per step
set steps {
    behavioural {}
    detector {ref_buffer pfd tdc}
    divider {ref_buffer pfd tdc buffer_bias buffer_amplifier phase_buffer div_buffer divider}
    ring {ref_buffer pfd tdc buffer_bias buffer_amplifier phase_buffer div_buffer divider ring var_bias}
}
set blocks {ref_buffer pfd tdc buffer_bias buffer_amplifier phase_buffer div_buffer divider ring var_bias}

if {[llength $argv] != 1 || ![dict exists $steps [lindex $argv 0]]} {
    puts stderr "usage: tclsh benches/loop_steps.tcl [join [dict keys $steps] |]"
    exit 2
}
# run folder and kit header
set step_name [lindex $argv 0]
set transistors [dict get $steps $step_name]

set root [pwd]
set dir [file normalize build/loop_steps/$step_name]
file mkdir $dir
set corner [dict create corner tt vdd 1.8 temp 27 run_dir $dir max_step 6.25p ring_prefix ""]

# HOME is the run folder, because the kit needs the hsa parsing that ngspice reads
# from the .spiceinit there
spice::write_file $dir/.spiceinit "set ngbehavior=hsa\nset num_threads=1\n"
set env(HOME) $dir
spice::write_file $dir/header.spice ".lib [spice::setting PDK_ROOT]/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"

# transistor or behavioural cells
set cells ""
foreach block $blocks {
    if {$block in $transistors} {
        append cells [spice::read_file $root/analog/$block.sp] "\n"
    } elseif {[file exists $root/benches/behav/$block.sp]} {
        append cells [spice::read_file $root/benches/behav/$block.sp] "\n"
    }
}
set step [dict get $loop::nominal_step tt]

if {"ring" ni $transistors} {
    append cells ".param ring_f800=800e6 ring_band800=20 ring_fine800=128 ring_lsb=1.875e-4 ring_band_ratio=1.025\n"
}
spice::write_file $dir/cells.spice $cells
set includes [list $dir/header.spice $dir/cells.spice [spice::cell_library]]

set behavioural_divider [expr {"divider" ni $transistors}]
set behavioural_detector [expr {"tdc" ni $transistors}]

# behavioural outputs from the harness
set top [loop::top_flat $root]
if {$behavioural_divider} {
    set top [string map {" div_clk vddd vss divider" " div_clk_unused vddd vss divider"} $top]
    append top "\nrdivclk div_clk_model div_clk 1"
}
if {$behavioural_detector} {
    set top [string map {" tdc_sign vddd vss tdc" " tdc_sign_unused vddd vss tdc"} $top]
    append top "\nrsign tdc_sign_model tdc_sign 1"
    for {set tap 0} {$tap < 24} {incr tap} {
        append top "\nrq$tap q_model$tap q$tap 1"
    }
}
dict set corner top $top

# ring and detector fits
if {"ring" in $transistors} {
    set ring [loop::fit_ring $corner $includes]
} else {
    set ring [dict create band 20 fine 128 fraction 0 lsb_hz 150e3 lsb_relative 1.875e-4]
}
if {!$behavioural_detector} {
    set step [loop::tdc_step $corner $includes]
}
lassign [loop::gain_register [dict get $ring lsb_relative] $step] k gain

# logic and closed loop
set logic [dict create \
    inputs "ref_clk div_in div_clk tdc_sign [loop::bus q 23 0]" \
    outputs "[dict get [loop::logic_ports] outputs] div_clk_model tdc_sign_model [loop::bus q_model 23 0]"]
dict set logic vvp [loop::compile_logic $root $dir steps_harness [list \
    $root/benches/cosim/steps_harness.sv $root/benches/behav/divider_behav.v $root/benches/behav/detector_behav.v]]
dict set logic plusargs [concat [loop::presets $ring $gain] [list behavioural_divider $behavioural_divider \
    behavioural_detector $behavioural_detector step_ps [expr {round($step * 1e12)}]]]

puts "step $step_name, transistors: [expr {[llength $transistors] ? $transistors : {none}}]"
loop::run_closed $corner $includes $top "" $logic $step $gain
