# Cross-coupled holding latch held stalled comparators

To cut the flop's devices, the nand latch and output inverter were replaced by a cross-coupled latch set from the comparator outputs by two pfets, with q taken from the latch. Two versions were tried, both with the comparator's precharge cut to its two outputs.

With nfet pulldowns only (four devices), a comparator that had not finished when its clock fell left both latch nodes part way, and nothing pulled either one up again. In the signoff sim at tt and ss on the worktree, 2026-12-24, q2 stayed between 0.4 and 1.4 V for a whole cycle and the bench stopped on a bit that was neither low nor high.

With a full pair of inverters (six devices, set pfets 0.84 um, hold nfets 0.42/0.75 um), every bit resolved but the range was 0 at all three corners, with the codes 1.4 to 2.2 above the error (offset_codes 1.98, 1.51 and 2.22 at tt, ss and ff in the signoff sim runs on the worktree, 2026-12-24). The same shift remained with all four precharge devices restored, so the latch was the cause. A tap that the edge reaches during the evaluation leaves its comparator stalled, one output near 0.8 V and the other high. The nand reads 0.8 V as low and clears the bit. A set pfet at that gate voltage cannot overdrive the hold nfet, so the latch keeps the previous word's bit. In a standalone sweep at tt the decision point moved 33 to 39 ps later after a 1 than after a 0, against 3 ps for the nand latch. Longer hold nfets and wider set pfets cut this to 9 ps at best, and a balancing load on the latch did not help.

The nand latch was kept, and q is now taken from its set output without the inverter. With the two-device precharge its offset stayed within 0.2 of a code of the old one at every corner, and no skew stage had to move. With the six-device latch, removing two skew stages to pull the codes back down was also tried, and failed at ss with a range of 35 ps.
