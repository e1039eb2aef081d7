# Logic: first run of the stock flow

The logic of commit 428180b was run once through the kit's stock OpenROAD flow with flow/config.mk and flow/constraint.sdc as first written (2026-12-25, `make -C $FLOW_HOME` with NUM_CORES=1, WORK_HOME a scratch folder). The machine ran a sign-off run beside it for part of the time, so its CPU figures are high by an unknown share. Slack was then read by flow/timing.tcl, one corner a session, on 6_final.odb with its SPEF.

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack, 5 % derate | -18.54 ns | +0.72 ns |
| worst hold slack | +0.235 ns | +0.108 ns |

- Route violations after detailed routing: 0. Derate in the final SDC: 0.95 early, 1.05 late.
- Synthesis: 13,076 cells and 120,066 µm² (the flow's adder mapping, submodules included).
- The flow's own multi-corner report gives the same worst slack, -18.54 ns, and a shortest ref_clk period of 37.55 ns.
- The worst path runs from the TDC capture on ref_clk's falling edge (capture.taps) to calibration's nominal pitch registers (control.calibrate.nominal_up and nominal_down), half a cycle against about 28.5 ns. This is LT1's half-cycle path, which the TDC word registered once on a rising edge removes.

## Cost

The first attempt repaired every failing endpoint. Its post-CTS repair was still at -18.5 ns after 1,530 iterations when it was stopped. The run above repairs the worst path and the worst 5 % of failing endpoints, with no last gasp (TNS_END_PERCENT = 5 and SKIP_LAST_GASP = 1, the flow's own setting for run time). It took 48.3 CPU minutes and 50 minutes of wall time:

| step | CPU seconds |
|---|---|
| synthesis | 184 |
| floorplan with its repair | 123 |
| placement | 91 |
| clock tree with its repair | 116 |
| global route with its repair | 538 |
| detailed route | 1,795 |
| fill, merge and report | 36 |

That is three times the 15 CPU minutes the flow bench may take. Detailed routing ran many iterations from about 4,000 violations. Global routing's time was almost all its incremental repair of a design 18.5 ns short. Both should shrink once the logic closes at 50 MHz.

A second run on the same logic, with CORE_UTILIZATION 30 and PLACE_DENSITY 0.45 in place of 40 and 0.55 and nothing else sharing the machine for most of it, took 48.2 CPU minutes. Detailed routing took 1,750 s and global routing 496 s. It gave -17.99 ns of setup slack at the slow corner, +0.75 ns at the fast, hold +0.332 and +0.142 ns, and 0 route violations. A looser floorplan is therefore not the lever for the routing time, and config.mk keeps 40 and 0.55.

## State

The flow bench (benches/flow.tcl, benches/lib/flow_report.tcl with tests/flow_report.test, the flow target in the Makefile) is written. It has been run on the figures of this run, but not yet as a `signoff sim` bench or in CI, since one run takes about 50 minutes.
