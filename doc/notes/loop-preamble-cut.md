# Loop bench: transistor run started from the preset's node voltages, not kept

This start was built to cut the transistor run's preamble of 115 ns, and taken out again after the sign-off run of commit bbb9c13: at ss and ff the transistor deck's operating point, taken with the start's nodes held, did not converge directly. ngspice printed "doAnalyses: Too many iterations without convergence" and went on through dynamic gmin stepping (failed at both), true gmin stepping (completed at ss, failed at ff) and source stepping (ff). The bench rightly takes that message as a failed run, so lock_corners and period_deviation gave no value at ss and ff, and at ff the operating point alone took more than 7 CPU minutes in a rerun of its deck. Likely cause: in the operating point the logic's outputs stand at zero (d_cosim's outputs are zero there), so the ring's code lines contradict the held nodes of the code inverters, and the detector's sense-amp and flip-flop latches have no start of their own. The transistor run therefore started from the logic's reset again. The second attempt, which holds the preset's codes on the ring from a start under uic and is kept, is design note "Loop bench: transistor run with the preset's codes held from its start"; its hand runs found that the held code lines did not make this operating point converge, and that a uic start from the state fails on the transistors' internal nodes. The rest of this note is the record of the attempt as built, with its run at tt.

## Start

The last staircase deck of the ring fit, at the preset's band, writes every node voltage when it ends (`wrnodev`), with var_bias, the band plates and their keeper nodes settled. Its fine code is then the middle code of the staircase, not the preset's, so a short deck of the fit top (the preset deck, `ring_preset_b*_f*.cir`) starts from those voltages at the preset's band and at the fine code the logic drives, the preset's code with its fraction byte rounded half up. It runs 20 ns, the wait the staircase allows after a fine change of 80 codes, reads the ring over the next 12 ns (figure preset_mhz) and writes its node voltages again.

The transistor deck takes these as `.ic` lines. A node of the fit deck that is a port of euclase_pll becomes the node that the xpll instance line binds to it, a node inside the top goes under `xpll.`, and the nodes of the phase loads keep their names. Nodes held by a voltage source and the logic's outputs get no `.ic`. The list of nodes inside the top comes from the netlist (every net of the fit top and of every subcircuit that the netlist defines, under its instance path), so the preset deck fails when the fit's state lacks one of them, and no node name is written in the bench.

Both decks take their operating point with the `.ic` nodes held, not `uic`. Under `uic` ngspice starts every transistor from zero charge: in a hand run of the preset deck at tt the nodes were thrown up to 1.7 V from their `.ic` within 0.1 ps, and the ring ran at 734 to 780 MHz over its first 12 ns, where it settles at 796.16 MHz (hand runs without the hsa mode that signoff sets, so their frequencies sit about 0.5 % below the bench's). With the ring, buffers and divider held, only the reference buffer and detector are left to solve, and at tt the operating point took no stepping.

From time zero the harness (`+hold_presets`) drives the preset's band and fine code on the ring's lines, until the logic's own outputs first equal them, and prints when it hands them over. The ring therefore never sees the reset codes band 32 and fine 128. The dac bridges still start every logic output from zero, because d_cosim's outputs are zero in the operating point, and reach their levels one 50 ps edge later. In a hand run this moved the ring's frequency over its first 4 ns by 3 kHz against the end of its preset deck (796.161 against 796.164 MHz) and the var_bias tap vf6 by less than 0.1 mV.

| edges | before | now |
|---|---|---|
| 0 to 10 | every 5 ns from 5 ns | every 2.5 ns from 2.5 ns |
| 11 and 12 | every 20 ns | 2.5 ns on |
| 13, the comparison | 115 ns | 52.5 ns |
| end of the 20 cycles | 517 ns | 454.5 ns |

div_start falls on edge 12, one reference period before the comparison edge, as before. The settling run keeps the bench's own schedule and its start from reset.

The run fails unless every node of the start lies within 10 mV of its state at 0.01 ps (read with `wrnodev` at that time), the harness hands the codes to the logic before div_start falls, the band and fine code 1 ns before the comparison edge equal the preset deck's, and div_start falls within 1 ns of edge 12 (0.4 of the early spacing; the two-run form's 5 ns edges keep 2 ns).

The one run of 40 cycles (`LOOP_FORM=one_run`, `make loop-full`) keeps its start from the logic's reset and the 5 ns early edges.

## Results

Two `signoff sim` runs of the loop bench at tt on the schematic with wire estimates (2026-12-25), both on the files of commit 22c2bac: the preamble run on that commit as it stands, and the started run on the same commit with this change to benches/loop.tcl, benches/lib/loop.tcl, benches/cosim/loop_harness.sv and tests/loop.test. Both fits gave band 19, fine preset 134.84 (fine 134, fraction 216), gain 47 and a 30 ps TDC step. The transistor decks of both were run a second time and gave the same waveforms to the last digit.

| start of the transistor run | preamble | started |
|---|---|---|
| comparison edge | 115 ns | 52.5 ns |
| codes handed to the logic | | 22.704 ns (edge 8, the fraction write) |
| worst node at 0.01 ps against its state | | 2.51 mV |
| band and fine code 1 ns before the comparison edge | band lines not saved, 135 | 19, 135 |
| integrator at the comparison edge | 134.843750 | 134.843750 |
| phase0 over the 10 ns before the comparison edge | 800.0636 MHz | 800.0617 MHz |
| first tracked error | 198.68 ps | 198.33 ps |

The preset deck read 800.0623 MHz over 20 to 32 ns, 1.3 kHz from the transistor run's own start. From the comparison edge on, the integrator with its 18 fraction bits and the fine code were equal at all 21 logged edges, and every cycle's phase error was 0.32 to 0.35 ps smaller in the started run, the offset of its first error.

| figure | preamble | started |
|---|---|---|
| transistor: lock cycle | 8.962 | 8.958 |
| transistor: worst error over the last 10 of 20 cycles | 13.03 ps | 12.69 ps |
| transistor: mean period error | 0.007923 % | 0.007927 % |
| transistor: count errors, first and second moves | 0, +11, +10 | 0, +11, +10 |
| transistor: first divided edge after the restart, from its reference edge | -792.7 ps | -871.1 ps |
| period deviation | 4.426 ps | 4.407 ps |
| power | 20.91 mW | 20.91 mW |
| settling: lock cycle, worst error over the last 10 of 40 cycles | 25.05, 13.9 ps | 25.05, 13.9 ps |
| locked | 1 | 1 |

The first divided edge follows div_start's fall by N ring edges, so its offset from the reference edge moves with the ring's phase at the fall, which the new start sets differently; the reference is then moved to put the first error at 200 ps in both. The settling deck differs only by the band lines it saves, and its waveforms are the same to the last digit.

## Cost

| CPU seconds | preamble | started |
|---|---|---|
| fit, with the TDC step | 274 | 349, of which the preset deck 60 |
| settling run | 241 | 248 |
| transistor run | 1985 | 1866 |
| transistor run, time points | 83,434 | 73,368 |
| loop job | 2501 | 2463 |

The transistor run holds 12 % fewer time points, at the same density of about 161 a nanosecond, but its CPU fell by only 6 % (3.83 and 4.10 CPU seconds a simulated nanosecond). The two runs shared the eight cores with each other and with other benches, so the CPU of a run moves with the load, where the point count does not. The whole job at tt came to 41.1 CPU minutes. The ss and ff jobs were not run. Scaled part by part with the tt-to-ff ratios of note "Loop bench in two runs", the ff job would come to about 46 CPU minutes, over the 45 that a loop job may take, and that is before the transistor run grows by the cycles that lock judged over its last 10 needs (PR1). The next levers are a faster start of the early edges and the cost of a time point.
