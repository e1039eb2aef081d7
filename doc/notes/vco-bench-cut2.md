# Oscillator bench: second cut, and the waits that hold the rest

The vco bench reads the extreme bands, then the bands around 400 and 800 MHz in runs of up to ten, then the fine staircases of band800 and band400 in one run each. Its cost is the number of time points, at about 6 ms each on this machine. The band runs step at 50 points a period of their fastest band, and the fine runs step about 1.5 times as often, because reltol=5e-4 makes the truncation error the limit. In the reference runs the fine runs held 66 % of the points at tt and 69 % at ff.

The bench now takes fewer points in four places:

- Band windows hold four fine-0 periods of a log-linear fit through the corner's own extremes (vco_measure::band_fit) in place of the typical table, so they are shorter at ff and longer at ss. The extremes run itself is unchanged.
- A band change of four bits or more waits 3 ns a flipped bit (12 to 18 ns) in place of 20 ns. The start of a run and the fine change between the halves of a band sweep keep 20 ns.
- Band runs are split into runs of even length, at most ten bands each.
- In the fine runs, a rise of one code inside a thermometer group waits 4 ns in place of 8 ns (vco_measure::fine_settle). Every fine window holds four periods of the band's own fine-0 reading, at least 6 ns.

## Results

Reference and new runs are `signoff sim` runs at tt, ss and ff on 2026-12-23, schematic with wire estimates. The machine was shared with loop runs and its speed per time point varied by more than 40 % between runs, so CPU seconds are given beside the time points of all ngspice runs of the bench. The commits of these runs, and of the runs in the sections below, are not recorded. Every figure of the new runs in the second table equals that of the sign-off run of commit 22f9ca8.

| corner | time points, reference | time points, new | cpu_seconds, reference | cpu_seconds, new |
|---|---|---|---|---|
| tt | 156,032 | 137,638 | 1275 | 789 |
| ss | 124,281 | 119,446 | 897 | 698 |
| ff | 185,930 | 146,487 | 1220 | 911 |

Scaled by time points from the sign-off run of commit 1d80e7c (980, 740 and 1230 s), the bench takes about 864, 711 and 969 CPU seconds at tt, ss and ff, that is 14.4, 11.9 and 16.2 minutes. It is still over its share of 8 minutes a corner.

| figure | tt reference | tt new | ss reference | ss new | ff reference | ff new |
|---|---|---|---|---|---|---|
| fmin_mhz | 304.2 | 304.2 | 232.8 | 232.8 | 396.4 | 396.5 |
| fmax_mhz | 1523 | 1523 | 1202 | 1202 | 1909 | 1909 |
| overlap_min_pct | 41.3 | 41.25 | 37.46 | 37.55 | 10.97 | 10.89 |
| fine_step_max_khz | 278.7 | 286.0 | 487.4 | 484.4 | 333.5 | 340.0 |
| fine_monotonic | 0 | 0 | 1 | 1 | 0 | 0 |
| band800, band400 | 22, 53 | 22, 53 | 12, 42 | 12, 42 | 33, 63 | 33, 63 |
| fine800 | 24.9 | 25.0 | 24.7 | 24.7 | 52.5 | 52.5 |
| kvco800_khz_per_lsb | 216.3 | 213.9 | 183.7 | 183.4 | 256.7 | 256.1 |
| ring_power_mw | 7.207 | 7.207 | 5.663 | 5.663 | 8.743 | 8.743 |

At ff, fmin comes from band 63 in the last band run, not from the extremes run, which is why it moved.

## Reading noise

The fine steps carry numerical noise that any change to a fine deck draws anew. The first 17 codes of the tt fine800 deck, run alone, reproduced the reference readings exactly. With the maximum step 1e-4 larger, single readings moved by up to 43 kHz (15.5 kHz rms), and the largest of the first 16 steps moved from 236.3 to 251.7 kHz. About half of it is the linear interpolation of the crossings, since a cubic through four points cut the rms to 7.3 kHz on the same pair of runs. In the new runs single steps moved by up to 62, 21 and 89 kHz at tt, ss and ff while the largest step moved by 7.3, 3.0 and 6.5 kHz. The acceptance of 10 kHz on fine_step_max is therefore about as wide as the noise of one run.

## Settling lag and the carries

A run in band 22 at tt that held each code for 30 ns showed the frequency approaching each new value with a lag in proportion to the change. Read over 8 to 14 ns it is still about 1.5 % short of the change, and over 4 to 10 ns about 4.5 %. A rise of one code (about 215 kHz) lags alike at every code of a staircase, so its wait could be halved. The jump of 15 codes before the lower code of each carry pair lags by some 50 kHz at 8 ns, and the carry code read next is compared against it, so every carry reads high.

At ss the largest step is such a carry (code 208 in band 12). Read with the same wait for the jump and the carry, it measured:

| wait | 4 ns | 6 ns | 8 ns | 12 ns | 20 ns |
|---|---|---|---|---|---|
| carry step 207 to 208, ss | 568.7 kHz | 517.0 kHz | 487.4 kHz | 434.1 kHz | 412.1 kHz |

A second reading at 8 ns in the same run gave 475.2 kHz. At ff the carry 191 to 192 of band 33 read -172.5, -215.7, -292.7 and -263.9 kHz at 4, 8, 12 and 20 ns. A shorter wait for jumps and carries would put fine_step above 500 kHz at ss, and a longer one would lower the ss figure by 50 kHz or more, so jumps and carries keep 8 ns. Note that the margin of fine_step at ss is mostly this lag, since the settled carry is near 410 kHz. Those 29 codes of each fine run take about 49,000 time points at tt, close to 5 CPU minutes, which is why the bench cannot reach 8 minutes with the same figures.

## Cuts tried and not kept

- A wait of 3 ns after one-bit band changes moved band readings by up to 120 kHz at tt, which would move overlap by up to half a point.
- 12 ns after the fine change of a band sweep read the first fine-255 band 104 kHz low.
- The default reltol in the 400 MHz band run took 32 % fewer time points, but moved its steps by up to 56 kHz against steps of about 70 kHz, in the first 19 codes at tt.
