# Oscillator bench: third cut

The vco bench reads the extreme bands, the bands around 400 and 800 MHz in runs of up to ten, and the fine staircases of band800 and band400 in one run each. Its cost is the number of simulator iterations, about 2 ms each on this machine with one thread, of which the device load takes three quarters. The third cut tried two changes that take fewer of them:

- Band windows hold three periods of the log-linear fit through the corner's extremes, with the factor of 1.25 and the 4 ns least window kept. The extremes run, and the whole table of `make vco-table`, place their windows from the typical table and keep four periods, because the ss bands run up to a third below it (band 0 at fine 0 reads 857 MHz at ss against 1.3 GHz in the typical table).
- The band800 fine run uses the default reltol, at the same 50 steps a period of the band's fine-255 frequency as before. With reltol=5e-4 it took 40 % more iterations, and its steps moved as far between two decks of the same codes as against the default (below). The band400 run keeps reltol=5e-4.

The waits, the fine codes and the extremes run are unchanged. The band windows cut the time points of the band runs by 13 %. On the committed ring the middle bands run 2 to 3 % under the fit at tt and ss, so three fitted periods hold at least 3.6 real ones. The whole table's band deck is the same as before, which was checked by writing it with both benches and no simulator.

The cut was not taken into the bench. It saved 19 % of the time points at tt but hardly any CPU time in runs on a shared machine (1477 against 1506 s at tt, 1219 against 1194 s at ss, 1732 against 1782 s at ff), it moved fine_step_max at ff from 266.5 to 288.9 kHz, and it left fine_monotonic at ff resting on carries within reading noise of zero. The commits named below (6155a98, b1d02c0) hold the cut on a branch that was not merged, so the vco bench of the design is the one of commit 4c63b09. The bench stays over its 10 CPU minutes a corner (signoff/pending, ci_bench_budget).

## Reading noise of the fine runs

Decks of the first 23 codes of each staircase (0 to 16, 31, 32, 47, 48, 63 and 64) were built with the bench's own procedures at tt and run by hand with signoff's header and .spiceinit and `rusage all` (2026-12-24, uncommitted). The reference is the staircase of the whole `signoff sim` run of commit 4c63b09 on the same day, with the same settings. Readings are in MHz and steps in kHz.

| band 12 deck | iterations | rejected points | code 0 | step 31 to 32 | step 47 to 48 | step change, rms against the reference |
|---|---|---|---|---|---|---|
| reference (whole staircase) | | | 799.952 | 270.9 | 319.9 | |
| reltol=5e-4, as the reference | 93,090 | 7,033 | 799.952 | 304.6 | 329.6 | 10.0 |
| reltol=5e-4, step limit of 85 a period | 91,640 | 2,419 | 800.303 | 274.7 | 293.9 | 9.9 |
| default reltol, step limit of 70 a period | 69,427 | 809 | 800.150 | 274.4 | 295.5 | 11.1 |
| default reltol, 50 a period (the cut's setting) | 65,303 | 3,203 | 799.776 | 304.9 | 292.2 | 13.2 |

| band 49 deck | iterations | rejected points | code 0 | least step | largest step | step change, rms against the reference |
|---|---|---|---|---|---|---|
| reference (whole staircase) | | | 389.102 | 41.7 | 85.1 | |
| reltol=5e-4, as the reference | 81,439 | 6,438 | 389.105 | 37.0 | 109.3 | 20.6 |
| default reltol, step limit of 60 a period | 59,965 | 3,069 | 388.923 | 55.5 | 79.2 | 11.0 |
| default reltol, 50 a period | 58,586 | 3,301 | 389.007 | 44.9 | 82.6 | 17.3 |

The deck with the reference's own settings differs from the reference only in where its control lines end, and it moved single steps by up to 34 kHz at 800 MHz and 43 kHz at 400 MHz. The earlier rejections of the default reltol (18 kHz on the binary steps of band800 and 56 kHz on those of band400, notes "Oscillator bench: fewer bands and solver settings" and "Oscillator bench: second cut, and the waits that hold the rest") are within that spread. The largest step is a carry of band800 at every corner, and a carry reading moves by 10 to 35 kHz with any change to a fine deck, so fine_step_max carries that noise in every run, larger than the 10 kHz that the earlier notes took as its acceptance.

The default reltol was also tried in the band400 run (first attempt below). At ff the carries of band 61 read -6.8, 3.2 and 14.8 kHz (codes 191 to 192, 175 to 176 and 207 to 208), so fine_monotonic fell to 0. Those carries lie within the reading noise of zero at any setting, which makes fine_monotonic at ff a matter of that noise; the band400 run keeps reltol=5e-4, with which the sign-off run of commit 0ff4dff read them monotonic.

The absolute readings depend on the step control by up to 450 ppm. At tt the fine-0 end of band 12 lies 0.05 MHz under 800 MHz, and the default reltol reads the staircase 0.18 MHz lower than reltol=5e-4, so fine800 moved from code 0.3 to 1.2 and kvco800 is now the step from code 1 to 2 (204.5 kHz in the reference) instead of the step from 0 to 1 (172.7 kHz). A fine run that read its band's fine-0 end above 800 MHz would stop the bench, since its staircase would not cross 800 MHz.

## Results

Before are the figures of the sign-off run of commit 0ff4dff, and a `signoff sim` run at tt of commit 4c63b09 (2026-12-24), whose figures equal them. The first attempt is `signoff sim` of commit 6155a98, with both fine runs at the default reltol, and the final bench is `signoff sim` of commit b1d02c0 (both 2026-12-24). The final bench was not run at tt, where it differs from the first attempt only in the band400 run's reltol. Every figure is from the schematic with wire estimates. The machine ran five to seven simulations at once during the new runs and about two during the tt run of commit 4c63b09, so CPU seconds are given with the time points of all ngspice runs of the bench.

| figure | tt before | tt first attempt | ss before | ss first attempt | ss final | ff before | ff first attempt | ff final |
|---|---|---|---|---|---|---|---|---|
| fmin_mhz | 290.4 | 290.4 | 226.7 | 226.7 | 226.7 | 371.6 | 371.6 | 371.6 |
| fmax_mhz | 1120 | 1120 | 917.7 | 917.7 | 917.7 | 1366 | 1366 | 1366 |
| overlap_min_pct | 47.73 | 47.64 | 45.13 | 45.09 | 45.09 | 47.92 | 48 | 48 |
| fine_step_max_khz | 319.9 | 319.2 | 375.6 | 372.9 | 372.9 | 266.5 | 288.9 | 288.9 |
| fine_monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 1 |
| band800, band400 | 12, 49 | 12, 49 | 4, 37 | 4, 37 | 4, 37 | 23, 61 | 23, 61 | 23, 61 |
| fine800 | 0.3 | 1.2 | | 96.5 | 96.5 | | 4.7 | 4.7 |
| kvco800_khz_per_lsb | 172.7 | 196.5 | | 189.5 | 189.5 | | 198.4 | 198.4 |
| ring_power_mw | 7.778 | 7.778 | | 6.04 | 6.04 | | 9.783 | 9.783 |
| vf0_v, vf16_v | 0.5337, 0.7885 | 0.5337, 0.7885 | 0.576, 0.844 | 0.5762, 0.8444 | 0.5762, 0.8444 | 0.529, 0.786 | 0.5290, 0.7864 | 0.5290, 0.7864 |
| time points | 146,993 | 118,494 | | 104,994 | 115,522 | | 127,012 | 139,723 |
| cpu_seconds | 1506, 1604 | 1477 | 1194 | 1181 | 1219 | 1782 | 1612 | 1732 |

The runs of commit 0ff4dff printed fine800, kvco800 and the ring power at ss and ff, but those figures are not recorded. At tt the largest step moved from the carry 47 to 48 of band 12 to the carry 143 to 144, and the band table moved by at most 82 ppm at fine 0 and 129 ppm at fine 255 (bands 52 and 51). At ff the largest step is the carry 111 to 112 of band 23, and it read 22 kHz above the figure of commit 0ff4dff. That is more than the 10 kHz taken as the figure's run noise in the earlier notes, and within the 34 kHz that a carry moved between two decks of the same settings at tt.

## Cuts tried and not kept

- The default reltol in the band400 run read a carry of band 61 below zero at ff (first attempt, above).
- Twice the largest step in the band runs (bands 10 to 18 at tt) took only 17 % fewer time points, because the step control then limits the step, and read every band 0.07 to 0.15 % low.
- abstol=1e-10 and vntol=1e-5 in the same band run took 3 % fewer iterations.
- Shorter fine windows, judged on the reference run's own data cut to the shorter window: 5 ns at 800 MHz moved steps by 14 kHz rms and 4 ns put the largest step at 357 kHz, and 8 ns at 400 MHz put its largest step at 113 kHz against 85 kHz. Counting falling crossings as well did not make up for it.
- Step limits of 70 or 85 a period in the band800 run took more iterations than the cut's setting and read band 12 above 800 MHz at code 0 (table above).

## Remaining cost

The bench is still two to three times its share of 10 minutes a corner. The fine staircases take about half of its iterations: at 800 MHz each of the 60 codes needs 4 or 8 ns of wait and 6 ns of window at 50 steps a period, and at 400 MHz a window of four periods, and each of these was found to set a figure in the notes above and in "Oscillator bench: second cut, and the waits that hold the rest". The band runs read 44 bands at both fine ends with 5 ns after each band change, which the slow keeper nodes need.
