# Ring: band gaps at the bit-3 and bit-4 carries, and fine carries that depend on the band

Adjacent bands between 400 and 800 MHz left gaps (overlap down to -101 %): the carries into bit 3 and bit 4 at high band codes stepped 5 to 7 % while the fine range there was only 2.5 %. Bits 0 to 2 lose weight toward the slow end of the bank (bit 1 by a third from code 0 to 63) while bits 3 to 5 hold theirs, so no single set of binary sizes gives even carries over the whole bank. At the same time the load common mode fell by 0.25 V from the top band to the bottom band because the tail current stayed fixed while the load resistance grew. The varactor window then sat on a different part of the capacitance-voltage curve in each band, and the thermometer carries stepped down in the 400 MHz band.

The tail now has a switched segment for each band bit, with three times the conductance of that bit's load segment, so the tail current follows the load conductance. The common-mode spread across the bank fell from 254 mV to about 75 mV, and the swing now runs from 0.49 V to 0.77 V instead of 0.40 V to 0.92 V. Bits 0, 1, 2, 4 and 5 were refitted from the measured per-bit weights, so that the carries over the bands holding 400 to 800 MHz stay within the fine range at tt and ss. The varactor units were made 1.56 times larger, and the fixed top-band capacitor smaller to keep the top band, so the slowest band holding 400 MHz at ss keeps a fine range of about 4.3 %, 1.6 band steps.

The first fine step after a band change read -140 to -180 kHz. With every thermometer unit switching at once, the whole varactor ladder is kicked by about 15 mV. The ladder's taps move together, so its six decoupling capacitors recover against the two end resistors with a time constant near 13 ns. The ladder now runs at half the resistance, and the tap capacitors are a quarter of their old size, for a recovery near 2.5 ns. The tap voltages are unchanged within 2 mV at every corner.

Still open: the ratio of a binary unit to a thermometer unit moves with the corner. Binary bits read about 5 % strong in the 400 MHz band at tt and about 20 % weak at ss, so thermometer carries step -7 kHz at tt and up to 770 kHz at ss. At ff, bits 0 to 2 lose still more weight at the slow end, so the bit-3 carries at codes 47 and 55 step 4.3 % against a fine range of 4.7 %.

Run not recorded. The runs came before commit 1362995, which added this note.
