# Ring: fine array built from one finger size

The four binary bits used the whole unit device over 1/16 to 1/2 of the tap window. Their worth against a thermometer unit then rested on the shape of the varactor's C-V curve, which moves with the corner, and the carries stepped down at tt and ff (by 200 to 300 kHz at 800 MHz at ff). A unit is now four 0.7/0.3 nfet_01v8 fingers on each output. Bit 3 is two fingers and bit 2 one finger, both over the whole window like the units, so they track the units at every corner. Bits 1 and 0 are one finger each over the middle half and the middle quarter of the window (vf4 to vf12 and vf6 to vf10), where the curve's slope is nearest its average over the window. The fingers of a unit are one instance with m (note "Ring: varactor fingers as one instance with m").

## Committed ring

vco bench by `signoff sim` at each corner on the circuits of the commit that added this note, schematic with wire estimates (2026-12-24).

| corner | band holding 800 MHz, fine range | band holding 400 MHz, fine range | largest step | monotonic |
|---|---|---|---|---|
| tt | 12, 6.73 % | 49, 4.17 % | 319.9 kHz | yes |
| ss | 4, 6.59 % | 37, 4.01 % | 375.6 kHz | yes |
| ff | 23, 6.47 % | 61, 4.25 % | 266.5 kHz | yes |

## Attempts

The first finger array put bits 1 and 0 over the lower half and quarter of the window (vf0 to vf8 and vf0 to vf4). The curve is steeper there, so the two fractional fingers read strong. From the steps at codes 1, 2 and 4 in the 800 MHz band, bit 0 was worth 0.26 of a finger at tt and 0.30 at ff (0.25 nominal), and bit 1 was worth 0.55 and 0.59 (0.5 nominal), so every carry fell short by the excess of the two, most at ff.

| run | corner | band | fine range | largest step | least step | carries, local LSB |
|---|---|---|---|---|---|---|
| lower taps, attempt 1 of note "Ring: band capacitors left on the node when off" | tt | 19 | 6.94 % | 274.8 kHz | 134.1 kHz | 0.62 to 1.20 |
| lower taps, attempt 1 | ff | 31 | 6.69 % | 303.8 kHz | 78.1 kHz | 0.35 to 1.35 |
| lower taps, attempt 3 | tt | 17 | 6.77 % | 285.0 kHz | 124.0 kHz | monotonic |
| lower taps, attempt 3 | tt | 51 | 4.29 % | 86.8 kHz | 27.1 kHz | monotonic |
| lower taps, attempt 3 | ss (6 ns windows) | 6 | 6.41 % | 298.1 kHz | 93.8 kHz | 0.91 to 1.43 |
| lower taps, attempt 3 | ss (6 ns windows) | 39 | 4.05 % | 96.7 kHz | 33.9 kHz | 0.77 to 1.45 |
| lower taps, attempt 3 | ff | 29 | 6.57 % | 310.4 kHz | 46.6 kHz | 0.22 to 1.35 |
| lower taps, attempt 3 | ff | 63 | 4.28 % | 101.8 kHz | -5.8 kHz | -0.09 to 1.31 |

A carry is the step into an even code, read against the mean step of the 16 codes around it. Those runs were on a copy of the ring that no commit holds (attempt 3 at tt on a copy of commit 956eec2, which is not in this repository, the others not recorded). With the middle taps the code is monotonic at every corner in the committed ring (table above) and in the vco runs of attempt 4 of the band note.
