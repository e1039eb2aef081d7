# Divider bench: restarts on reference edges

The div bench feeds the divider from the ring at band 0 and fine code 255, through div_buffer, with every ring node loaded by its phase buffer or a div_buffer dummy as in the top. The bench stops if the netlist lacks the ring, its delay stage, var_bias, phase_buffer, div_buffer, its dummy or the divider. No ideal clock stands in for the ring.

N and start switch together on reference edges 20 ns apart, because the logic takes an accepted ndiv write on one edge, where its register flops change N and the sequencer raises div_start, and drops div_start on the next edge. Each bit and start come from a source behind 1 kΩ and a 10 fF route estimate with a 100 ps edge. The restarts run through N = 8, 16, 9, 15, 10, 14, 11, 13 and 12, so N steps up and down by 1 to 8 and every N is restarted once. start is high from time zero, so the first restart also holds the divider while the ring starts (note "Divider bench: operating point with start low").

Each restart runs for as many whole reference cycles as its first divided edge, one whole period and 1.5 ns need at the corner's sizing frequency (1.35, 1.1 and 1.75 GHz at tt, ss and ff, about 0.9 of the top band). Every whole period that fits before the next restart is counted. The bench stops if the clk is slower than the sizing frequency.

## Judgement

| figure | meaning |
|---|---|
| miscounts | wrong restarts, wrong or missing periods, and divided edges while start is held (the row divider_ratios) |
| restart_latency_minus_n_worst | clk edges from the fall of start to the first divided edge, less N, farthest from zero over the restarts judged |
| restart_in_aperture, restart_slips_in_aperture | restarts where start fell less than an eighth of a clk period before a clk edge, and those of them whose first edge came N + 1 edges after |
| restart_leaks | divided edges from three clk periods after start rises until it falls |

The first divided edge must come exactly N clk edges after start falls. Where start falls less than an eighth of a clk period before a clk edge, the restart synchroniser may take the next edge, so N + 1 is accepted there and counted as a slip. In the runs below, slips came with start 4, 5, 22 and 26 ps before a clk edge, and none with 30 ps or more. The procedures are in benches/lib/div_measure.tcl and their known-answer tests in tests/div_measure.test.

## Step and cost

The time step is set by truncation error rather than by the largest step. At tt a 30 ns slice took about 1,600 points at a 20 ps largest step, and a 50 ps largest step alone added rejected points and took longer. The bench therefore runs KLU with bypass, trtol=40 and a 40 ps largest step. `DIV_STEP=reference` runs the old settings (KLU, 20 ps, default trtol, no bypass) on the same restarts.

| corner | settings | clk | clk to out | out pulse | counts and latencies |
|---|---|---|---|---|---|
| tt | reference | 1522.5 MHz | 119.4 ps | 0.704 ns | every one right, one slip (N = 9) |
| tt | cut | 1508.4 MHz | 121.1 ps | 0.687 ns | every one right, two slips (N = 8 and 14) |
| ss | cut | 1192.0 MHz | 157.2 ps | 0.902 ns | every one right, one slip (N = 16) |
| ff | reference | 1909.6 MHz | 91.2 ps | 0.563 ns | every one right, no slip |
| ff | cut | 1892.0 MHz | 93.9 ps | 0.569 ns | every one right, no slip |

These runs still had start low at time zero. The cut settings read the ring about 0.9 % slower, and the restart phases move with the clock, so the slips fall on other restarts. Every period count is the same in both. The reference run at ss was stopped in its operating point, so the step is checked at tt and ff only.

CPU, user and system from GNU time, in `signoff sim` runs of the div bench on 2026-12-23 with seven to ten other simulations sharing the eight-core machine:

| bench | tt | ss | ff |
|---|---|---|---|
| old bench, three decks, N changed 1 ns after start | 263 s | | |
| restarts, reference settings, start low at time zero | 281 s | stopped after 13 min | 376 s |
| restarts, cut settings, start low at time zero | 155 s | 124 s | 221 s |
| restarts, cut settings, start high at time zero | 149 s | 104 s | 252 s |

With start high at time zero, the cut runs on commit 4e0d9ef read the clk at 1508.4, 1192.0 and 1892.1 MHz at tt, ss and ff, with every restart and period right and no slip. The commits of the other runs in this note, the 30 ns slices and the flip-flop version included, are not recorded. They came before commit 81ef330, which added this note.

The old bench took 4.5, 4.2 and 6.2 CPU minutes in the sign-off run of commit 86fb82c. A first version drove N and start from kit flip-flops on a reference clock and took 177 s at tt, so the sources replaced them.

The specification's share for this bench is 2 CPU minutes a corner, which the bench meets at ss alone. Each restart must hold start for a whole 20 ns reference cycle and run for at least one more, so nine restarts need at least 360 ns of the ring, and a nanosecond of ring, divider and loads costs 0.3 to 0.6 s of CPU at these settings, the most at ff, where the clock is fastest. Another 10 s go to expanding the kit's models before the transient. The divider and its loads about double the cost of the ring and its loads alone (16.9 against 8.7 s of transient for a 40 ns slice at ff, with 8 and 7 Newton iterations a point).
