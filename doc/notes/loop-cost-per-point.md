# Loop bench: cost of a time point

The first 20 ns of the tt closed-loop deck were run with `rusage all`, one thread and the 6.25 ps step, in variants of the deck that the loop bench wrote on the circuits of the commit that added this note (2026-12-24). They ran by hand without the hsa compatibility mode that signoff sets for its runs, and the machine ran five loop benches and up to three vco benches beside them, so the times are high against the review's, and only their ratios compare.

| variant | equations | points | iterations a point | ms a point |
|---|---|---|---|---|
| as committed (trap, KLU) | 8820 | 3301 | 3.32 | 24.0 |
| default sparse solver | 8820 | 3301 | 3.32 | 30.9 |
| bypass=1 | 8820 | 3307 | 3.32 | 20.8 |
| method=gear | 8820 | 3786 | 3.30 | 24.0 |
| xtrtol 7 | 8820 | 3277 | 3.32 | 23.5 |
| phase buffers and their loads removed | 7828 | 3292 | 3.26 | 22.1 |
| logic replaced by fixed codes | 8808 | 3264 | 3.43 | 26.2 |
| pfd and tdc removed | 4901 | 3295 | 3.26 | 13.8 |

On the deck of commit 72bbe19 the same variants gave 9191 equations, 3306 points, 3.46 iterations a point and 18.7 to 20.6 ms a point as committed, and 7.7 ms with the pfd and tdc removed (design review, CT1). The detector still takes about 40 % of every point. Its sense-amp flops lost 4 of 21 devices each (note "Cross-coupled holding latch held stalled comparators"), and the tdc subckt 98 of 854 devices. Reading each circuit also took 62 s with the detector and 11 s without it, once a run.

The run itself is 40 reference cycles after the restart, where it was 41, and bw and lock_count keep their reset values and are not written, so the first divided edge meets edge 12 instead of 14 and the closed-loop transient ends at 913 ns instead of 943 ns.

The trimmed run at tt matched the reference run with 20 ns early edges (`make loop-reference`) on the same circuits, lock at cycle 37 in both and period deviations of 0.466 and 0.467 ps. One run with a 12.5 ps largest step at ngspice's own trtol locked at cycle 21 with 1.142 ps of period deviation, so it does not match the reference and the step stays at 6.25 ps. Its closed-loop transient took 4551 s against 5114 s on the busy machine. Both tt runs came before the fit change of note "Loop bench: ring fit read before the varactor bias settles".

In the sign-off run of commit 0ff4dff the loop bench took 92.9, 92.3 and 109.0 CPU minutes at tt, ss and ff, of which the closed-loop transient took 75.2, 72.0 and 89.9, against 78.2, 75.0 and 93.2 minutes for the whole bench on the first-cut ring in the run of commit ed1761b. The final ring's keepers, xhigh_po expression resistors, cost more a point than the lean flops and the trimmed run saved, and the fit's preset corrections now read to 80 ns.
