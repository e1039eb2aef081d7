# Hops over carries on the final ring's tables

On the plant tables of the final ring (tests/cases/plant_tt.txt, plant_ss.txt and plant_ff.txt), a ramp of -3e-6 a cycle from lock at N = 16 on the ss table lost lock at the second hop, from band 10 to 9: the detector saturated for 28 cycles and lock was low for 63. The hop moved the integrator by 59 codes where the plant's pitch was about 112. These runs are Icarus runs of a scratch copy of the logic bench, ramps of 25,000 cycles each way at every N from 8 to 16 on all three tables, and were not recorded.

Cause: a pair not yet crossed took the pitch of its neighbour, as the plan had it. On the final ring the bit-0 steps and the carries differ a lot at ss (59 codes for band 10 to 11 against 112 to 156 for the carries beside it), and the bit-5 carry at ff is about 130 codes against 84 to 97 beside it. On the first-cut tables, which were log-even, neighbours matched.

Tried first: each pair seeded from the measured pair of its own parity (two bands away). This held every ramp at tt and most at ss, but the bit-4 and bit-5 carries at ff still lost lock (34 to 36 cycles saturated), since their pitch lies 40 to 50 codes from every other pair.

Fix, with the parity seeding kept: the first hop over a pair holds the loop for six cycles. The phase slope over the cycle after the hop gives the pitch's error times K, the integrator moves by it, and the ring then runs by the same amount the other way for the three cycles it ran wrong, which returns the phase. The pitch read 128 cycles later includes the correction, so the pair counts as measured from then on. Pairs measured in the pitch state are also hopped this way the first time, because the pitch state reads a pitch at its own code, and on the final tables the pitch at the hop code differs from it by up to about 10 codes. With this, every ramp out and back at every N on the three tables held lock; the bit-5 carry at ff still saturates the detector for one cycle, short of the four that lose lock. The ramp at N = 8 toward a faster ring at ff runs past band 63, which the plant cannot follow.
