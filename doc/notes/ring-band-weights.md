# Ring: band bits not binary in frequency

With segment conductances and capacitors sized exactly 2^k g and 2^k C, bit 0 moved the frequency by only about half of its share (1.2 % against 2.4 %), while bits 1 to 5 were close to binary. The 99 kohm bit-0 segment is a 91 um poly line whose own body capacitance gives it a time constant near the oscillation period, so it no longer acts as a plain conductance, and its minimum-size switches add fixed parasitics. The bit-0 segment was shortened and its capacitor enlarged by about 1.45 times, and bits 4 and 5 were enlarged by 3 and 5 %.

Still open: the carries into bit 3 at high band codes (39 to 40, 47 to 48, 55 to 56) step 5 to 7 %, against a fine range of only 2.5 % in those bands, so adjacent bands there leave gaps. The step of a bit grows with the band code because the load resistance and swing grow. The bank needs per-bit weights fitted over the whole code range, or a fine range near twice the band step in the low bands.
