# Logic: cost of the stock flow

The flow bench may take 15 CPU minutes in CI, and the runs of design note "Logic: first run of the stock flow" took 48. Six more scratch runs on the logic of that note (13,000 cells, one thread each, the machine shared with other jobs) showed where the time goes, from each step's log:

| step | CPU seconds | what it spends them on |
|---|---|---|
| detailed route | about 1,800 | pin access about 310 s; three full passes of 230 to 330 s; 2 to 7 clean-up passes of 170 to 270 s in all; then an antenna round that runs pin access again and reroutes |
| global route | 500 to 600 | pin access about 300 s, timing repair 110 to 200 s; the route itself takes a second |
| synthesis | 180 to 230 | the ABC mapping |
| floorplan and clock tree | about 110 each | setup repair of the 18.5 ns that the logic then missed |

- Every run had 1 to 7 nets that broke antenna rules after routing, though global routing had fixed them all.
- A looser floorplan did not change the routing time beyond the run-to-run spread.
- Skipping the first pin access of detailed routing (-no_pin_access in DETAILED_ROUTE_ARGS) saved about 5 minutes a call, but the antenna round reuses the same arguments, and `detailed_route` stopped on the diodes it had just inserted, in three of three runs. It is not used.
- A diagnostic run with a slower ref_clk and repair cut to the worst 5 % without the last gasp stopped in global routing with DRT-0307: the flow's adder swap after placement had replaced an adder after the power grid was connected, leaving 103 cells with their power pins on a signal net. The same run still had 16 failing endpoints after the clock tree, where full repair left none, so config.mk keeps the flow's full repair.
- LIB_FILES set in config.mk never took effect, because the platform's config sets it afterwards, so synthesis maps with the typical library. The line is gone, and the comment says so.

Full repair of a logic that nearly closes costs about 3 CPU minutes. Routing does not get cheaper when timing closes, so one run costs 38 to 48 CPU minutes on this logic. What would bring it near 15 lies outside config.mk: a much smaller netlist, a change to the flow's scripts, or more threads. The bench runs the flow on two threads, so that it does not end CI's run; its CPU stays over its share, and signoff/pending says so.
