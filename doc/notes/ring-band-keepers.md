# Ring: band capacitors left on the node when off

An off band capacitor had its bottom plate held at vdda by a minimum pull-up alone. Its on-resistance, near 10 kΩ, left a series RC to AC ground, so part of every off capacitor stayed on the node and added loss. The low bits lost most of their weight toward the slow end of the bank, and overlap at ff fell to 10.9 %. Each pull-up now has a res_xhigh_po keeper in series, sized for R·C near 3.5 ns (about 550 kΩ for bit 0 down to 16 kΩ for bit 5), so an off capacitor leaves the node from 400 MHz up.

With the keepers the bits are no longer weighted as they were fitted. Each bit's load segment, tail segment, capacitor, switches and keeper scale together from the first cut's sizes, by 0.64, 0.855, 0.964, 1.019, 1.010 and 0.936 for bits 0 to 5. Bits 0 and 1 had been enlarged to make up for capacitors that never switched off. Bits 3 and 4 carried weak and bit 5 strong in the first committed fit (below), so bit 5 sits 6 % under binary.

## Committed ring

vco bench by `signoff sim` at each corner on the circuits of the commit that added this note, schematic with wire estimates (2026-12-24). Overlap is the least over the bands that hold 400 to 800 MHz.

| corner | slowest band | fastest band | least overlap | bands holding 800 and 400 MHz | CPU |
|---|---|---|---|---|---|
| tt | 290.4 MHz | 1120 MHz | 47.73 % (bands 48 to 49) | 12, 49 | 2112 s |
| ss | 226.7 MHz | 917.7 MHz | 45.13 % (bands 33 to 34) | 4, 37 | 1845 s |
| ff | 371.6 MHz | 1366 MHz | 47.92 % (bands 60 to 61) | 23, 61 | 2447 s |

The three runs shared the eight-core machine with five loop runs, so their CPU times are high. The same change also gave the ring its fine fingers (note "Ring: fine array built from one finger size"), a resistor-referenced var_bias, and phase buffers with four times the input area, whose gates took the place of the fixed capacitor on each node (32 µm² in the first cut).

## Attempts

| attempt | change | corner | slowest band | fastest band | least overlap |
|---|---|---|---|---|---|
| before, sign-off run of commit ed1761b | minimum pull-up alone | tt, ss, ff | 304.2, 232.8, 396.5 MHz | 1523, 1202, 1909 MHz | 41.25, 37.55, 10.89 % |
| 1, on a copy | keepers, old bit sizes, fixed capacitor +5 µm² | tt (cut) | 305.1 MHz | 1333 MHz | 20.7 % (bands 50 to 51) |
| 1 | | ff (cut) | 398.4 MHz | 1686 MHz | 20.0 % (bands 62 to 63) |
| 2, on a copy | bits refitted, fixed capacitor +10 µm² | tt (cut) | 297.0 MHz | 1251 MHz | 34.4 % (bands 31 to 32) |
| 2 | | ff (cut, bands to 55) | 388.2 MHz | 1588 MHz | 23.8 % (bands 31 to 32) |
| 3, on a copy | bit 5 reduced by 3 % | tt | 299.6 MHz | 1245 MHz | 46.9 % (bands 50 to 51) |
| 3 | | ss (6 ns windows) | 228.9 MHz | 973.7 MHz | 42.8 % (bands 37 to 38) |
| 3 | | ff | 391.6 MHz | 1581 MHz | 46.6 % (bands 62 to 63) |
| 4, working tree | attempt 3 rebuilt from this note, bits 2 to 4 binary, no fixed capacitor, new bias and buffers | tt | 289.4 MHz | 1122 MHz | 16.76 % (bands 31 to 32) |
| 4 | | ss | 225.9 MHz | 919.2 MHz | 16.03 % (bands 31 to 32) |
| 4 | | ff | 370.3 MHz | 1368 MHz | 9.63 % (bands 31 to 32) |
| 5, committed | bits 3, 4 and 5 scaled by 1.019, 1.010 and 0.936 | tt, ss, ff | table above | | 47.73, 45.13, 47.92 % |

Attempts 1 to 3 ran on a copy of the ring that no commit holds, and the commits of their copies are not recorded (attempt 3 at tt ran on a copy of commit 956eec2, which is not in this repository). Attempts 1 and 2 were stopped once their band tables showed the failing pair. Attempt 4 rebuilt attempt 3 from the sizes in this note, with bits 2 to 4 set to binary. In its band tables the bit-5 carry stepped 3.5 to 5.0 % against 2.0 % elsewhere, and the bit-4 carries 0.6 to 0.9 %. Attempts 4 and 5 are `signoff sim` runs (2026-12-24).

## Cost

The kit writes res_xhigh_po's body as a resistor whose value is an expression of its own voltage, which ngspice evaluates at every iteration. A 40 ns transient of the ring with its loads at tt took 20.4 s with the keepers and 13.8 to 17.3 s with plain resistors of the same values in their place (alternating runs on a busy machine, by hand without signoff's hsa compatibility mode). Long pfet pull-ups as keepers (0.42 by 0.37 to 15.5 µm) were tried and dropped, because an on pfet's channel capacitance hangs on the bottom plate and kept off capacitors on the node: the bit-4 and bit-5 carries stepped 3.8 to 4.7 % and the fastest band fell from 1116 to 1081 MHz at tt. res_high_po keepers would be up to 470 µm long.
