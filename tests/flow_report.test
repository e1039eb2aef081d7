package require tcltest
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib flow_report.tcl]

test slacks-read {setup and hold slack as printed by the timing script} -body {
    flow_report::slacks "read_db x\nsetup_slack_ns = -23.3120\nhold_slack_ns = 0.1040\nStartpoint: a\n"
} -result {setup -23.3120 hold 0.1040}

test slacks-bad {a missing, doubled or garbled slack fails} -body {
    list [catch {flow_report::slacks "setup_slack_ns = 1.0\n"} first] $first \
        [catch {flow_report::slacks "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n"} second] $second \
        [catch {flow_report::slacks "setup_slack_ns = INF\nhold_slack_ns = 0.1\n"} third] $third \
        [catch {flow_report::slacks "setup_slack_ns = 1e+30\nhold_slack_ns = 0.1\n"} fourth] $fourth
} -match glob -result {1 {*0 lines of hold_slack_ns*} 1 {*2 lines of setup_slack_ns*} 1 {*"INF" is not a number} 1 {*no path was timed}}

test worst-both-orders {the least setup and the least hold, whichever corner holds each} -body {
    list [flow_report::worst {slow {setup -2.5 hold 0.4} fast {setup 9.1 hold 0.05}}] \
        [flow_report::worst {fast {setup 9.1 hold 0.05} slow {setup -2.5 hold 0.4}}] \
        [flow_report::worst {slow {setup 0.3 hold -0.02} fast {setup 0.6 hold 0.01}}]
} -result {{setup -2.5 hold 0.05} {setup -2.5 hold 0.05} {setup 0.3 hold -0.02}}

test worst-bad {no corner or a garbled slack fails} -body {
    list [catch {flow_report::worst {}}] [catch {flow_report::worst {slow {setup x hold 0.1}}}]
} -result {1 1}

test route-violations {the count after the router's last iteration} -body {
    flow_report::route_violations "\[INFO DRT-0199\]   Number of violations = 212.\n\[INFO DRT-0199\]   Number of violations = 3.\n\[INFO DRT-0198\] Complete detail routing.\n"
} -result 3

test route-violations-bad {no count, a garbled count or an unfinished route fails} -body {
    list [catch {flow_report::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"} first] $first \
        [catch {flow_report::route_violations "Number of violations = many.\nComplete detail routing.\n"} second] $second \
        [catch {flow_report::route_violations "Number of violations = 0.\n"} third] $third
} -match glob -result {1 {*no count of violations} 1 {*"many" is not a count} 1 {*did not complete}}

test derate-symmetric {5 % late and early} -body {
    format %.2f [flow_report::derate_pct "create_clock -name ref_clk -period 20.0\nset_timing_derate -late 1.05\nset_timing_derate -early 0.95\n"]
} -result 5.00

test derate-smaller-side {the smaller side counts, in either order} -body {
    list [format %.2f [flow_report::derate_pct "set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n"]] \
        [format %.2f [flow_report::derate_pct "set_timing_derate -late 1.02\nset_timing_derate -early 0.95\n"]]
} -result {3.00 2.00}

test derate-bad {a missing side, a side set twice, a partial derate or no factor fails} -body {
    list [catch {flow_report::derate_pct "set_timing_derate -late 1.05\n"} first] $first \
        [catch {flow_report::derate_pct "set_timing_derate -late 1.05\nset_timing_derate -late 1.06\nset_timing_derate -early 0.95\n"} second] $second \
        [catch {flow_report::derate_pct "set_timing_derate -late -cell_delay 1.05\nset_timing_derate -early 0.95\n"} third] $third \
        [catch {flow_report::derate_pct "set_timing_derate -late\nset_timing_derate -early 0.95\n"} fourth] $fourth
} -match glob -result {1 {*no early derate} 1 {*late derate is set twice} 1 {*derates only part*} 1 {*no side or no factor}}

test synthesis-total {the last count of cells is the whole design's} -body {
    flow_report::synthesis "=== adder ===\n       66  654.378 cells\n=== euclase_logic ===\n     8709 8.18E+04 cells\n=== design hierarchy ===\n    13076  1.2E+05 euclase_logic\n    13076  1.2E+05 cells\n   Chip area for top module '\\euclase_logic': 120066.403200\n"
} -result {13076 120066.403200}

test synthesis-bad {a report without a count or a top area fails} -body {
    list [catch {flow_report::synthesis "Chip area for top module '\\euclase_logic': 1.0\n"}] \
        [catch {flow_report::synthesis "   13076  1.2E+05 cells\n"}]
} -result {1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
