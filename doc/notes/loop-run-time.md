# Loop bench run time

On the machine of the 2026-12-21 runs a 40 ns piece of the closed-loop deck at tt took 170 s with ngspice's default sparse solver, so the whole run of 1107 ns would take about 78 minutes, and the twelve ring fits on the whole top took another 35. The earlier figure of 9 minutes for the closed loop came from another machine and could not be reproduced here. The cost is mostly in the detector. Without the reference buffer, PFD and TDC the fit deck took 91 s of analysis for 100 ns at a 6.25 ps step, against 260 s for the whole closed-loop deck, both at tt with KLU and without bypass (runs of 2026-12-22 on the circuits of commit 770cd94). The detector holds 855 of the 1937 transistors, resistors and capacitors in the top.

Two changes cut it. The fit decks now hold only the ring, its bias, the phase and divider buffers and the divider (loop::fit_top), which carry every load the ring sees in the top, and every loop deck uses KLU, which took the 40 ns piece to 134 s. The loop bench still takes over an hour a corner, well over the 30 minutes beyond which the specification's two-run form applies, so its allowance in signoff/euclase.toml is 150 minutes and the two-run form is listed in signoff/pending.

The two-run form will reuse the detector step of the loop steps. The settling run keeps the reference buffer, PFD and TDC on transistors and replaces the ring and divider by the behavioural blocks of benches/behav, with the ring's band, fine code and gain taken from the ring fit at the corner. The transistor run starts the whole top at the fitted codes with a small known phase error and runs ten reference cycles after the restart, checking that each divided period holds N ring periods and that the fine code moves against the error. Its first eleven reference edges can come every 5 ns rather than every 20 ns, since they only reset the logic and write its registers, which shortens that run to about 300 ns.
