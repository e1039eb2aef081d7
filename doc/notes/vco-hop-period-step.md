# Oscillator bench: the largest period of a hop

The hop case's summed time error leaves out what a single period does across a hop, and the TDC lanes see single periods. Each hop therefore also gives the largest change of one period of phase[0] (figure hop_period_BB_BB_ps, signed, and hop_period_step_ps, the largest magnitude over all hops). The periods are those that end after the hop and up to the 40 ns window after it, the period straddling the switch included. Each is compared with the mean period before the hop, taken over whole pairs of periods ending in the 30 ns before it, so that the ring's period-to-period alternation cancels. The figure therefore holds the frequency mismatch of the two codes as well as the transient, since the lanes see both. The deck saves v(phase0) for it, read at half the buffers' supply. vco_hops.txt gives it in the column period_step_ps. It has no row and is kept for the datasheet.

Runs at tt, schematic with wire estimates, in ps.

| hop | divider of commit 22c2bac | follower reference of its first form, not kept |
|---|---|---|
| 30 to 31 | -3.46 | -3.61 |
| 31 to 30 | 5.33 | 5.21 |
| 31 to 32 | 90.64 | 96.80 |
| 32 to 31 | -73.79 | 21.04 |
| 47 to 48 | 93.86 | 86.04 |
| 48 to 47 | -38.73 | 47.14 |

Across bit 5's and bit 4's carries one period moves by up to 97 ps at tt, about 3.5 TDC steps of 27.6 ps, while the summed error of the same hops stays within 21 ps. The bit-0 step moves a period by about 5 ps.
