# worst setup and hold slack of the routed logic at one corner, one corner a session as
# sign-off reads it; run by benches/flow.tcl through openroad with these set:
# FLOW_RESULTS (the flow's results folder), FLOW_LIBERTY (the corner's Liberty)
foreach name {FLOW_RESULTS FLOW_LIBERTY} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "timing.tcl: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)
foreach path [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef $::env(FLOW_LIBERTY)] {
    if {![file isfile $path]} {
        error "timing.tcl: no file $path"
    }
}
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
