# Loop bench: ring fit read before the varactor bias settles

With the resistor-referenced var_bias, the closed loop locked at ff but not at tt or ss in the loop bench (`signoff sim` on the circuits of the commit that added this note, 2026-12-24). At tt lock came at cycle 37 and the worst error over the last ten cycles was 42.0 ps, at ss lock never came and the error held between 60 and 135 ps, and at ff lock came at cycle 21.98 with 4.7 ps.

| corner | run | locked | lock cycle | worst error, last 10 cycles | period deviation | fine preset | code where the loop settled |
|---|---|---|---|---|---|---|---|
| tt | 5 ns early edges, 6.25 ps | no | 37 | 42.03 ps | 0.466 ps | 165.73 | 167 to 168 |
| tt | 20 ns early edges (`make loop-reference`) | no | 37 | 42.07 ps | 0.467 ps | 165.73 | |
| tt | 5 ns early edges, 12.5 ps largest step | yes | 21 | 28.4 ps | 1.142 ps | 166.83 | 167 to 169 |
| ss | 5 ns early edges, 6.25 ps | no | none | 123.7 ps | 0.678 ps | 169.09 | 172 to 175 |
| ff | 5 ns early edges, 6.25 ps | yes | 21.98 | 4.73 ps | 0.444 ps | 162.17 | |

The detector is not the cause. A copy of the tdc bench with errors of +10 to +130 ps and -10 to -60 ps, each held for three cycles, read every word with the right sign and taps rising with the error, at tt and ss, with the lean flops and with the previous ones alike (by hand without signoff's hsa compatibility mode, 2026-12-24).

The fit is. The band search and the secant of the fine slope read the ring between 12 and 30 ns, and var_bias, started from zero by the deck's uic, is not settled then. Its taps sit about 6 mV high at 30 ns, and the ring at band 14 and fine code 175 runs at 811.8 MHz between 12 and 30 ns against 801.6 MHz from 40 ns on (the fit deck rerun to 200 ns with the signoff environment). The secant over codes 96 to 160 read 175 kHz a code where the settled slope near the preset is about 216 kHz, so the preset came 1.8 codes low at tt and K read about 20 % low. The divider that var_bias replaced settled in well under a nanosecond. The fit must read after the bias has settled, or the decks must start var_bias at its operating point.

The 12.5 ps step locked at cycle 21 against 37 for the reference, so it does not match it and is not kept.

Every ring reading of the fit now starts at 40 ns, where the band search and the secant read from 12 ns before. The fit alone on the same circuits (`signoff sim` of a copy of the loop bench stopped after the fit, 2026-12-24) then gave these presets, against the codes where the loop had settled.

| corner | band, fine preset, slope before | band, fine preset, slope now | code where the loop had settled |
|---|---|---|---|
| tt | 14, 165.73, 175.1 kHz | 14, 166.96, 197.0 kHz | 167 to 168 |
| ss | 5, 169.09, 169.3 kHz | 4, 91.16, 202.6 kHz | 172 to 175 (band 5) |
| ff | 25, 162.17, 183.7 kHz | 25, 162.28, 190.8 kHz | locked |

The ring fits read twice as long as before. Starting var_bias at its operating point in the fit decks, which might have restored the shorter readings, was tried later and failed (below).

With the fit reading from 40 ns, the closed loop at ss asserted lock at cycle 21.95 but still held the phase 40 to 58 ps late with the fine code dithering, so the worst error over the last ten cycles was 57.6 ps against 54 ps allowed and the loop is not locked (`signoff sim`, 2026-12-24). The runs at tt and ff with this fit were not finished.

The offset is the preset again. In that ss run the code sat at 92 while the phase fell behind by 1.8 ps a cycle and at 93 while it gained 3.3 ps a cycle, so the ring needed code 92.35, 1.2 codes above the preset of 91.16. The phase never crossed zero, so the detector's sign stayed late and the dither between 92 and 93 followed the tap count (one tap or two, 36 ps a tap at ss) through the proportional path, while the integrator had gained too little in 20 cycles to move the code. The loop bench's phase error is measured where the detector sees it; the tdc bench on the same circuits read the right sign at ±2 ps at tt and ss (`signoff sim`, 2026-12-24).

The fit deck at band 4 and code 91, rerun to 130 ns with the signoff environment (2026-12-24), shows why the preset came low:

| window | ss | tt (band 14, code 167) |
|---|---|---|
| 40 to 58 ns | 799.994 MHz | 800.015 MHz |
| 60 to 78 ns | 799.760 MHz | 799.953 MHz |
| 70 to 88 ns | 799.751 MHz | 799.951 MHz |
| 100 to 128 ns | 799.748 MHz | 799.952 MHz |

The ring still settles after var_bias has. The bottom plates of the off capacitors start at zero in the uic deck and charge through their keepers and switch junctions; at ss they pass 1.6 V only after 30 ns and rise on towards 1.77 V, pumped above vdda by the swing, past 40 ns. Starting var_bias alone at its operating point (an `.ic` on every node of a separate operating point of var_bias) made it worse: the p-channel bodies left at zero pulled the taps down to 0.16 V at 10 ns, and the ring read 743 MHz at 10 ns and 799.18 MHz from 40 to 58 ns. An operating point of the whole fit deck fails in ngspice (gmin and source stepping both fail and the pseudo-transient ran for more than four minutes), so the decks stay uic.

So the fine corrections, the last readings of the fit that set the preset, now read from 62 to 80 ns, within about 10 kHz (0.05 code) at ss, and the band search and secant keep 40 to 58 ns, where the drift is common to both ends of the secant. With the settled 799.748 MHz at code 91 and 202.6 kHz a code, the correction moves the ss preset to about 92.24.

With this fit the sign-off run of commit 0ff4dff (`make test` on a clean clone, 2026-12-24) set presets of 167.24 at tt (band 14), 92.32 at ss (band 4) and 162.32 at ff (band 25), and the loop locked at every corner: lock at cycles 21, 20.95 and 21.98, worst errors over the last ten cycles 5.56, 9.22 and 4.75 ps, period deviations 0.47, 0.35 and 0.45 ps. The fit with its tdc step took 17.7, 20.3 and 19.2 CPU minutes of the loop bench at tt, ss and ff.
