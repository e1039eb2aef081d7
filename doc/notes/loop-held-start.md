# Loop bench: transistor run with the preset's codes held from its start

The transistor run of the two-run form spent its first 115 ns on the logic's reset, the register writes on edges 5 ns apart, two edges 20 ns apart and the settling of var_bias and the band plates after the preset's codes reached the ring at about 45 ns. The run now holds the preset's band and fine code on the ring from its first point, so the ring settles while the logic is reset and written, and the comparison edge comes at 70 ns. This is the second attempt at the cut; the first, a start from the preset's node voltages, is in design note "Loop bench: transistor run started from the preset's node voltages, not kept".

## What was tried first, by hand

Decks of the sign-off run of commit bbb9c13 (its transistor decks with the preset's node voltages as `.ic` lines and the harness holding the codes), run by hand with ngspice at the corners named:

- The same deck under `uic` at ff stopped at 2e-14 s with "Timestep too small", the trouble at an internal drain node of a divider transistor. The kit's transistors have internal drain and source nodes, which `wrnodev` does not write and `.ic` cannot reach, so under `uic` they start at zero beside terminals held at their rails. A preset deck of the fit top under `uic` stopped the same way at 1.1e-14 s.
- The operating point at ff with the held nodes and, in place of the logic's bridges, voltage sources holding every code line at the preset's level, was still in true gmin stepping after 10 minutes and was stopped. So the code lines at zero were not the cause that the first attempt's note suspected.
- The deck under `uic` with only the ring's kick (as the bench's own start) and the codes held by the harness: the ring at ff ran 832.7, 805.9, 801.1, 800.1, 799.99 and 799.96 MHz over 4 ns windows from 8, 16, 24, 32, 40 and 48 ns. It needs no operating point, and the ring settles from zero in tens of nanoseconds.
- With the logic's first edge at 2.5 ns and edges 2.5 ns apart, the tt deck stopped at 15.15 ns with "Timestep too small" at a node of the detector's reference flop; with the first edge at 5 ns or 20 ns it ran through. At ss the ring settled more slowly: 800.46, 800.28, 800.18 and 800.11 MHz over 4 ns windows from 44 to 56 ns, against 800.03 MHz at the end of the first attempt's preset deck.

## The start

The harness (`+hold_presets`) drives the preset's band and fine code, the fine code being the preset with its fraction byte rounded half up as the logic drives it, on the ring's lines from time zero, until the logic's own outputs first equal them, and prints when it hands them over. The deck starts under `uic` with the ring kicked, as before. The logic stays in reset for 20 ns, then takes edges 0 to 12 2.5 ns apart; div_start falls on edge 12 at 50 ns and the comparison edge 13 comes at 70 ns.

The run fails unless the logic takes the codes over before div_start falls, the band and fine code 1 ns before the comparison edge are the preset's, div_start falls within 1 ns of edge 12, and phase0 has settled: its frequency over the 8 ns before the comparison edge and over the 8 ns before those may differ by no more than moves the phase a tenth of a detector step in a reference period (3.0, 3.6 and 2.1 ps at tt, ss and ff with the steps of the sign-off run of commit e66c1f5). The one run of 40 cycles (`make loop-full`) and the settling run keep the bench's own schedule from the logic's reset.

## Results

Before: the transistor runs of the sign-off run of commit e66c1f5. After: `signoff sim` runs of the loop bench at tt, ss and ff on the schematic with wire estimates (2026-12-25), on the files of commit e66c1f5 with this change to benches/loop.tcl, benches/lib/loop.tcl, benches/cosim/loop_harness.sv and tests/loop.test. Both fits gave the same band, fine preset, gain and TDC step at each corner. The frequencies before are read by hand from the sign-off run's waveforms over the same two windows before its comparison edge at 115 ns.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| comparison edge, ns | 115 | 70 | 115 | 70 | 115 | 70 |
| codes handed to the logic, ns | | 40.204 | | 37.741 | | 37.666 |
| band and fine code before the comparison edge | 19, 135 | 19, 135 | 11, 146 | 11, 146 | 29, 121 | 29, 121 |
| integrator at the comparison edge | 134.843750 | 134.843750 | 146.085938 | 146.085938 | 121.242188 | 121.242188 |
| phase0 over the 8 ns before the comparison edge, MHz | 800.0634 | 800.0662 | 800.0342 | 800.0559 | 799.9599 | 799.9604 |
| its drift against the 8 ns before, ps a reference period | 0.060 | 0.099 | 0.001 | 1.578 | 0.012 | 0.006 |
| first tracked error, ps | 198.68 | 198.37 | 198.79 | 198.99 | 201.36 | 201.02 |
| lock cycle | 8.962 | 8.998 | 8.972 | 9.011 | 9.959 | 9.958 |
| worst error over the last 10 of 20 cycles, ps | 13.03 | 12.73 | 13.1 | 12.9 | 4.076 | 4.689 |
| count errors, first and second moves | 0, +11, +10 | 0, +11, +10 | 0, +10, +10 | 0, +10, +10 | 0, +11, +11 | 0, +11, +11 |
| period deviation, ps | 4.426 | 4.407 | 3.971 | 3.951 | 3.65 | 3.644 |
| power, mW | 20.91 | 20.91 | 17.08 | 17.07 | 25.61 | 25.61 |
| transistor run, time points | 83,434 | 76,191 | 83,171 | 75,962 | 88,385 | 80,788 |
| transistor run, CPU seconds | 1909 | 1591 | 1894 | 1525 | 2334 | 1950 |

At ss the ring is still settling at the comparison edge: 27 ppm above the old start, falling with a time constant of about 8 ns, which moves the phase by about 0.2 ps after the comparison, under a hundredth of the 36 ps step. The lock cycles moved by at most 0.04 cycles, the worst errors by at most 0.61 ps and the period deviations by at most 0.02 ps.

The time points fell by 8.7, 8.7 and 8.6 % at tt, ss and ff, as the 45 ns cut from the 517 ns run predicts. The CPU fell by 16 to 20 %, but the after runs shared the eight cores with five other simulations and the sign-off run with up to ten, so the CPU of a run moves with the load where the point count does not; the sign-off run gives the figure that counts, in the README's CPU table.

The sign-off run of commit a7a3bdb, which carries this change, gave the same figures as the after runs to the last digit. There the transistor run took 29.8, 28.8 and 33.6 CPU minutes at tt, ss and ff and the loop job 38.5, 37.2 and 42.9, against 31.8, 31.6 and 38.9 and 40.9, 40.3 and 47.6 in the sign-off run of commit e66c1f5, so every loop job is now under the 45 CPU minutes that a job may take.
