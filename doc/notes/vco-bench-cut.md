# Oscillator bench: fewer bands and solver settings

The vco bench first reads band 0 at fine 255 and band 63 at fine 0, which give the highest and lowest frequency. From those it predicts the bands that hold 800 and 400 MHz, then reads that range at both fine ends in runs of ten bands, and widens it until two bands on each side miss the frequency, because the table rises at some band carries (15 to 16, 31 to 32). The whole table at both fine ends of every band runs with `make vco-table`. The fine staircases in the two chosen bands run as before, one run a band.

Every deck uses KLU, which gave bit-identical readings and 22 % less CPU in a trial of fine codes 0 to 16 in band 22. The band runs use the default reltol, within 0.25 MHz of the old table. The fine runs keep reltol=5e-4, 8 ns waits and no bypass, because the 800 MHz band's steps are sensitive at the level of one step. Bypass read the band 2.7 MHz low with uneven steps, the default reltol moved binary steps by up to 18 kHz, and waits under 8 ns moved single steps by 18 to 60 kHz, which failed fine_step at ss (544 kHz).

In `signoff sim` runs of the new bench on 2026-12-22, with up to eleven runs sharing the eight-core machine, it took 1,274, 963 and 1,585 s of CPU at tt, ss and ff, against 1,518 s for the old bench at tt. The figures were 304.2 to 1523 MHz, 232.8 to 1202 MHz and 396.4 to 1909 MHz, least overlap 41.3, 37.46 and 10.97 %, and largest fine step 278.7, 487.4 and 333.5 kHz. That is still over the bench's share of the CI budget. The commit of these runs and of the KLU and reltol trials is not recorded. They came before commit 2b5b6ea, which added this note.
