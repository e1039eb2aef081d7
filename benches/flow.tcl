# the logic through the kit's stock OpenROAD flow (flow/config.mk), once, with the worst setup
# and hold slack read at the slow and fast corners one at a time (flow/timing.tcl)
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib flow_report.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set dir [spice::setting SIGNOFF_DIR]
set flow_home [spice::setting FLOW_HOME]
set pdk_root [spice::setting PDK_ROOT]
file mkdir $dir
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq {}} {
        error "no $tool on the path"
    }
}

# the flow's own steps in one make run on two threads, since routing alone takes about half
# an hour on one and the flow would then end CI's run
set start [clock milliseconds]
set status [catch {exec make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk PROJECT=$root \
    WORK_HOME=$dir NUM_CORES=2 PDK_ROOT=$pdk_root >& $dir/flow.log} message]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {
    error "the stock flow failed: $message; see $dir/flow.log"
}
set results $dir/results/sky130hd/euclase_logic/base
set logs $dir/logs/sky130hd/euclase_logic/base
set reports $dir/reports/sky130hd/euclase_logic/base

# slack at each corner in a session of its own
set lib_dir $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
set slacks {}
foreach {corner liberty} [list slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib] {
    set log $dir/timing_$corner.log
    if {[catch {exec env FLOW_RESULTS=$results FLOW_LIBERTY=$liberty openroad -no_init -exit -threads 1 \
            $root/flow/timing.tcl >& $log} message]} {
        error "timing at the $corner corner failed: $message; see $log"
    }
    lappend slacks $corner [flow_report::slacks [spice::read_file $log]]
}
set worst [flow_report::worst $slacks]

spice::figure route_violations [flow_report::route_violations [spice::read_file $logs/5_2_route.log]] %d
spice::figure setup_slack_ns [dict get $worst setup] %.3f
spice::figure hold_slack_ns [dict get $worst hold] %.3f
foreach {corner figures} $slacks {
    spice::figure setup_slack_${corner}_ns [dict get $figures setup] %.3f
    spice::figure hold_slack_${corner}_ns [dict get $figures hold] %.3f
}
# the derate as the final SDC that the timing sessions read holds it
spice::figure derate_pct [flow_report::derate_pct [spice::read_file $results/6_final.sdc]] %.1f
lassign [flow_report::synthesis [spice::read_file $reports/synth_stat.txt]] cells area
spice::figure synthesis_cells $cells %d
spice::figure synthesis_area_um2 $area %.0f
spice::figure wall_seconds $wall %.0f
spice::figure cpu_seconds [spice::child_cpu_seconds] %.0f
