# Ring: band bits not binary in frequency

With segment conductances and capacitors sized exactly 2^k g and 2^k C, bit 0 moved the frequency by only about half of its share (1.2 % against 2.4 %), while bits 1 to 5 were close to binary. The 99 kohm bit-0 segment is a 91 um poly line whose own body capacitance gives it a time constant near the oscillation period, so it no longer acts as a plain conductance, and its minimum-size switches add fixed parasitics. The bit-0 segment was shortened and its capacitor enlarged by about 1.45 times, and bits 4 and 5 were enlarged by 3 and 5 %.

Still open: the carries into bit 3 at high band codes (39 to 40, 47 to 48, 55 to 56) step 5 to 7 %, against a fine range of only 2.5 % in those bands, so adjacent bands there leave gaps. The step of a bit grows with the band code because the load resistance and swing grow. The bank needs per-bit weights fitted over the whole code range, or a fine range near twice the band step in the low bands.

Run not recorded. The runs came before commit 4def35e, which added this note.

## Later runs

Later runs showed that the weights alone do not meet overlap at ff. The tail was then made to follow the band bits, and bits 0, 1, 2, 4 and 5 were refitted from measured per-bit weights (note "Ring: band gaps at the bit-3 and bit-4 carries, and fine carries that depend on the band"). Bits 0 to 2 still lose weight toward the slow end of the bank, so at ff the bit-3 carry from band 55 to 56 steps about as far as the fine range. In the sign-off run of commit 22f9ca8 (vco bench, schematic) the least overlap over the bands holding 400 to 800 MHz is 41.25 % at tt, 37.55 % at ss and 10.89 % at ff, against 25 % required.

Keepers on the off band capacitors, with the bits refitted once more, gave 46.9, 42.8 and 46.6 % at tt, ss and ff in the third attempt on a copy of the ring (note "Ring: band capacitors left on the node when off"). That ring is not in the design, because its fine array misses fine_monotonic at ff and it has not been run in the loop.
