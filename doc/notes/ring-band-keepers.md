# Ring: band capacitors left on the node when off

The ring described here was run on a copy and is not in analog/ring.sp yet. It meets every vco row at tt, misses fine_monotonic at ff, needs the vco bench's windows to follow its slower middle bands at ss, and took 36.6 and 51 CPU minutes of vco bench at tt and ff against 16.3 and 20.5 before (runs not recorded), so it waits for a fix of the fractional bits and a loop run at every corner.

An off band capacitor had its bottom plate held at vdda by a minimum pull-up alone. Its on-resistance, near 10 kohm, left a series RC to AC ground, so part of every off capacitor stayed on the node and added loss. The low bits lost most of their weight toward the slow end of the bank, and overlap at ff fell to 11.1 %. Each pull-up now has a res_xhigh_po keeper in series, sized for R·C near 3.5 ns (about 550 kohm for bit 0 down to 15 kohm for bit 5), so an off capacitor leaves the node from 400 MHz up.

With the keepers the bits are no longer weighted as they were fitted. The old sizes, enlarged to make up for the capacitors that never switched off, made bits 0 and 1 too strong: the bit-0 step rose to 3.2 to 3.5 % against a fine range of 4.1 % at the slow end, and the carries into bits 2, 3 and 4 stepped the frequency up. The bits were refitted from the steps of the keeper run, scaling each bit's load segment, tail segment, capacitor, switches and keeper together. Bit 0 went to 0.64 of its old size, bit 1 to 0.855, and bits 2 to 4 moved by 2 to 4 %, close to binary. The carry into bit 5 then stepped 4.5 % at ff, so bit 5 was reduced by 3 %. The fixed capacitor grew by 10 µm² so that the slowest band stays under 400 MHz at ff. The fine array changed in the same runs (note "Ring: fine array built from one finger size").

## Attempts

Every figure is from the vco bench on the schematic with wire estimates (`signoff sim signoff/euclase.toml vco`), least overlap over the bands that hold 400 to 800 MHz. Runs cut short are marked, and their overlap covers only the bands read.

| attempt | change | corner | slowest band | fastest band | least overlap |
|---|---|---|---|---|---|
| before, sign-off run of commit bea801c | minimum pull-up alone | tt, ss, ff | 304.2, 232.8, 397.1 MHz | 1524, 1202, 1912 MHz | 42.1, 37.6, 11.1 % |
| 1 | keepers, old bit sizes, fixed capacitor +5 µm² | tt (cut) | 305.1 MHz | 1333 MHz | 20.7 % (bands 50 to 51) |
| 1 | | ff (cut) | 398.4 MHz | 1686 MHz | 20.0 % (bands 62 to 63) |
| 2 | bits refitted, fixed capacitor +10 µm² | tt (cut) | 297.0 MHz | 1251 MHz | 34.4 % (bands 31 to 32) |
| 2 | | ff (cut, bands to 55) | 388.2 MHz | 1588 MHz | 23.8 % (bands 31 to 32) |
| 3 | bit 5 reduced by 3 % | tt | 299.6 MHz | 1245 MHz | 46.9 % (bands 50 to 51) |
| 3 | | ss (6 ns windows) | 228.9 MHz | 973.7 MHz | 42.8 % (bands 37 to 38) |
| 3 | | ff | 391.6 MHz | 1581 MHz | 46.6 % (bands 62 to 63) |

Attempts 1 and 2 were stopped once their band tables showed the failing pair, to free the run slots. No attempt was run at ss before attempt 3. Attempt 3 was run at tt last, on a copy of commit 956eec2 (2026-12-23), where 800 MHz falls in band 17 and 400 MHz in band 51. The commits of the copies for attempts 1 and 2, and for attempt 3 at ss and ff, are not recorded. Attempt 2 at tt differs from attempt 3 only in bit 5, whose carry was its worst pair.

At ss the bench as committed stops in its first band run. The refitted bank is slower in the middle bands than the period estimate that sizes the bench's windows (280 MHz to 1.3 GHz, log-linear), so band 11 at 711 MHz gave two rising crossings in its 4 ns window, and the bench needs three. The ss row above comes from a copy of the bench with 6 ns windows and is not a sign-off figure. The bench's estimate, or its least window, must follow the new table before the ss rows can be read.
