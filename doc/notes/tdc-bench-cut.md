# Detector bench: fewer readings and a looser step

The tdc bench now reads 47 errors and two warm-up cycles instead of 109 and two: 0, ±2, ±5, ±10, ±20, every 50 ps from ±50 to ±900 ps, and ±1000 ps. It runs KLU with bypass, trtol=2 and a 500 ps largest step instead of trtol=1 and 100 ps. At tt the codes matched those of the old settings but one bit at a code edge (-600 ps read 22 instead of 23), while the default trtol moved codes by up to two and gave wrong signs, so trtol stays at 2. The old staircase, 10 ps apart over ±400 ps, runs with `make tdc-full`. At tt it gave a 650 ps range, a 27.31 ps step and no wrong sign over 109 samples with the new settings (312 s of CPU).

The fine errors near zero all fall in the wide first code, so the sign-off sweep fits its step on the 50 ps grid alone. Fitted on all 47 samples the step at tt read 27.33 ps and the range 550 ps.

At ff the operating point left the stop node at 0.916 V, just under half the supply, and it crossed upward about 60 ps after the start before any input had moved. The bench counted 50 stop edges for 49 cycles and failed. Stop crossings before the first reference edge at 5 ns are now ignored, since the warm-up cycles come after it.

CPU, user and system, in `signoff sim` runs of the new bench on 2026-12-22 with other runs sharing the machine: 126 s at tt, 146 s at ss and 152 s at ff, with the range at 650, 850 and 500 ps and no wrong sign at any corner. The commit of these runs, the `make tdc-full` run included, is not recorded. They came before commit 2b5b6ea, which added this note.
