# Loop bench run time

On the machine of the 2026-12-21 runs a 40 ns piece of the closed-loop deck at tt took 170 s with ngspice's default sparse solver, so the whole run of 1107 ns would take about 78 minutes, and the twelve ring fits on the whole top took another 35. The earlier figure of 9 minutes for the closed loop came from another machine and could not be reproduced here. The commit of those runs is not recorded. The cost is mostly in the detector. Without the reference buffer, PFD and TDC the fit deck took 91 s of analysis for 100 ns at a 6.25 ps step, against 260 s for the whole closed-loop deck, both at tt with KLU and without bypass (runs of 2026-12-22 on the circuits of commit 770cd94). The detector holds 855 of the 1937 transistors, resistors and capacitors in the top.

Two changes cut it. The fit decks now hold only the ring, its bias, the phase and divider buffers and the divider (loop::fit_top), which carry every load the ring sees in the top, and every loop deck uses KLU, which took the 40 ns piece to 134 s (commit not recorded). With the shorter fits described below, the loop bench still took 54.9, 50.7 and 63.6 CPU minutes at tt, ss and ff in the sign-off run of commit 9f1d817, well over the 30 minutes beyond which the specification's two-run form applies, so its allowance in signoff/euclase.toml is 150 minutes and the two-run form is listed in signoff/pending.

The two-run form will reuse the detector step of the loop steps. The settling run keeps the reference buffer, PFD and TDC on transistors and replaces the ring and divider by the behavioural blocks of benches/behav, with the ring's band, fine code and gain taken from the ring fit at the corner. The transistor run starts the whole top at the fitted codes with a small known phase error and runs ten reference cycles after the restart, checking that each divided period holds N ring periods and that the fine code moves against the error. Its first eleven reference edges can come every 5 ns rather than every 20 ns, since they only reset the logic and write its registers, which shortens that run to about 300 ns.

## Tolerance and step

ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, so the closed-loop deck ran at trtol 1 while the fits, which have none, ran at 7. At trtol 1 the closed deck is held at its 6.25 ps step limit (151,990 points over 943 ns at tt in the sign-off run of commit 1d80e7c). In the first 250 ns of the tt deck, `set xtrtol=7` took 1082 s at 6.25 ps (no change), 713 s at 12.5 ps and 542 s at 25 ps, on eight busy cores. The whole loop bench with the new logic was then run at tt with xtrtol 7 and both steps (`signoff sim` on copies, 2026-12-23). Neither locked. At 12.5 ps the worst error over the last ten cycles was 56.1 ps (45.0 allowed) and the period deviation 1.05 ps, and at 25 ps 104.9 ps and 1.29 ps, against 7.97 ps and 0.38 ps at 6.25 ps with trtol 1. The closed-loop transient took 3485 and 3531 s against 3980 s, a saving of only 11 to 12 % over the whole run against 34 to 50 % in its first 250 ns; where the rest of the time went after the restart was not traced. The loop keeps 6.25 ps and ngspice's trtol. The commits of the xtrtol runs are not recorded. They came before commit 75ddcad, which added them to this note.

## Ring fits

The fits measured the final code between 60 and 100 ns. A ring held at a code is within 5 ppm of its settled frequency from 40 ns at ss and from 30 ns at tt and ff (the 100 ns fit runs of the sign-off run of commit 1d80e7c), so the final passes now read 40 to 60 ns. The band search at fine code 128 ended one band fast at tt and ss, and the walk to the next band cost two more runs. Of the two bands that bracket the target at mid code, the fit now takes the one whose mid-code frequency lies nearer, which gave bands 23, 13 and 34 at tt, ss and ff from the readings of those runs, the bands the walk had reached.
