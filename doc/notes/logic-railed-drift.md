# Railed fine case on the final ring's tables

The railed fine case locks in band 0 and slows the ring by 2e-6 a cycle until lost_lock, for at most 8,000 cycles. That is 1.6 % of drift, which crossed the first-cut ring's band 0 (about 4.3 % of fine range) but not the final ring's (9.2, 8.0 and 10.1 % at tt, ss and ff). In the logic bench on the tables of tests/cases with the logic of commit 2bc4ab0, the fine code had reached only 212, 225 and 205 when the case ended.

A drift scaled to cross band 0's whole fine range in 10,000 cycles (9.2e-6 a cycle at tt) was tried first. It reached the rail at every corner, but at tt the case read the fine code at 254 on the cycle of the loss. At that rate the phase lagged by 65 to 95 ps (2.4 to 3.4 TDC steps), so the proportional term held the fine code at 255 for the 16 cycles of the rail count while the integrator sat at 254, and the code fell back to 254 as acquire took over.

The drift stays at 2e-6 a cycle, and the case now runs for as many cycles as that rate needs to cross band 0's whole fine range (about 46,000 at tt). lost_lock comes after 14,900, 12,200 and 16,900 cycles of drift (3.0, 2.4 and 3.4 %) at tt, ss and ff, with the fine code at 255 on all three.
