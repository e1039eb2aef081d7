# Ring: cost of the loop deck with the plates kept at vk

The loop bench's transistor deck was run for its first 20 ns at tt with `option acct`, once with the ring of commit 97f0215 (plates kept at vdda through a res_xhigh_po keeper and a pfet, on plates grounded) and once with the ring of commit 2973285 (plates of both sides kept at vk through the same keepers and joined by one nfet, switch gates with their own drivers, fine return capacitors, and the lighter buffer input pair of commit 62839f3). The deck is the one the loop bench wrote in the sign-off run of commit 14e4f9f, with the cell library of each commit and nothing else changed. Both ran at the same time, with five other simulations on the eight cores.

| ring | circuit equations | accepted time points | iterations | analysis time | time a point |
|---|---|---|---|---|---|
| plates at vdda and ground, keeper pfets | 8820 | 3296 | 11000 | 80.8 s | 24.5 ms |
| plates at vk, joined by one switch | 8595 | 3294 | 11067 | 82.4 s | 25.0 ms |

The keeper resistors, which cost most of a point, are all still there, so removing the 36 keeper pfets and half the plate switches did not make a point cheaper. The difference of 2 % is within what a shared machine moves between runs. The transistor run's cost is therefore set as before by its time points, not by the bank.
