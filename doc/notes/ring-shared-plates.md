# Ring: band capacitors on shared bottom plates

Each band bit of a delay stage has one capacitor on outp and one on outn. Their bottom plates (ap and an) are joined by one nfet when the bit is set, which is a virtual ground for the differential mode, so each capacitor acts as C to ground as before. A res_xhigh_po keeper ties every plate to vk at all times, on or off, with the R·C of the former keepers (near 3.5 ns). No DC current flows through the keepers, and the keeper pfets and half the switches are gone. vk is a res_high_po divider at about 0.37 of vdda (0.7 kΩ at the tap, about 0.6 mA) with a 0.8 pF MIM capacitor, shared by the three stages. The plate currents of a balanced ring cancel on it.

Before this change an off plate was held at vdda and an on plate at ground. Setting a bit pulled its plates from vdda to ground through the capacitors, which dipped the ring's common mode, and an off plate swung with its node above vdda (1.36 to 2.01 V for bit 5 in band 0 at ss, with vdda at 1.71 V). With every plate at vk a bit moves no charge into the common mode. The bit weights, load segments, tail segments and capacitors are unchanged. The bit-5 carry, which had not been monotonic at ss (band 31 at 436.60 MHz against band 32 at 436.85 MHz at fine 0), now steps 83 to 142 codes at the three corners.

## Plate level

An off plate follows its node with the keeper's high-pass, so it swings about vk with the node's swing. A plate released at a peak of its node starts from vk and swings down by the whole peak-to-peak swing until the keeper recentres it, and the swing is largest at ff (0.84 to 0.96 V peak to peak). vk was first set at 0.33 of vdda (0.65 V at ff). A band table at ff on a scratch copy (schematic with wire estimates) read a released plate at -0.12 V after band 31 to band 0 and at -0.06 V after band 47 to band 33, 0.08 to 0.14 V from the limit. At 0.37 of vdda (0.64 V at ss, 0.70 V at ff) the released plates stay above 0.1 V. The switch gates now release a capacitor gradually (note "Ring: phase of a band hop"), which also keeps the released plate near vk. The plate pair is in series with the switch, which may therefore have twice the on-resistance of a grounded switch, and vk leaves it about half the overdrive, so each switch keeps the width of one former switch. Band 63 at fine 0 at ff reads 381.0 MHz against 398.9 MHz for the former bank with the same buffers, so the set capacitors load the nodes at least as fully as before.

## Committed ring

Scratch decks with the vco bench's loads, supplies and staircase form (band tables, fine 0 out and fine 255 back), schematic with wire estimates, after the lighter buffers of the buffer-light branch. Steps are in codes of the fine LSB of either band at either fine end.

| corner | band 0, fine 255 | steps over the bands holding 400 to 800 MHz | least overlap there | plates |
|---|---|---|---|---|
| tt | 1296 MHz | 87 to 152 codes | 42.8 % (bands 50 to 51) | not read |
| ss | 1068 MHz | 62 to 178 codes | 33.8 % (bands 41 to 42) | 0.30 to 0.96 V |
| ff | 1578 MHz | 83 to 143 codes | 45.7 % (bands 60 to 61) | 0.12 to 1.20 V |

The tables held the bands around every carry of bits 3 to 5 and a few ordinary steps that lie between 400 and 800 MHz at each corner. The plates were read on stage 1 over every band window and every band change of the tables at ss and ff, band 0 included. The lowest band holding 400 MHz at ss is band 41 (388.3 to 403.6 MHz). Its fine range is 1.64 band steps against the fine-0 step to band 42 and 1.51 against the fine-255 step.

## Attempts

| attempt | seen | cause | change |
|---|---|---|---|
| vk at 0.33 of vdda | released plates at -0.12 V at ff (band table, scratch deck) | a plate released at a peak swings down by the whole node swing | vk at 0.37 of vdda |
| divider of 7 kΩ at the tap (0.35 µm wide, 57 µA) | fine staircase in band 10 at ss (scratch deck, codes 0 to 16 after the bench's 20 ns start) stepped -39, 39, 76, 88 and 123 kHz at codes 1 to 5, against 149 to 195 kHz for the former bank | vk sees every bank capacitor through the keepers, about 3.6 pF in all, and settled with a time constant near 28 ns after start-up, which moved the frequency through the first windows | divider at 1.4 kΩ (1.41 µm wide) |
| divider at 1.4 kΩ | the same staircase stepped -20 kHz at code 1 | vk still moved by a few tenths of a percent of its start offset in the first windows | divider at 0.7 kΩ (2.82 µm wide), which steps 51 kHz at code 1 and 41 to 383 kHz over codes 0 to 16 |
