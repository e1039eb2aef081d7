# Oscillator bench: the hop case and its settling

The vco bench hops across bit 5's carry, every bit-4 carry and a bit-0 step inside the bands holding 400 to 800 MHz, each way, with the fine code moved by the pitch on the same 200 ps edge. The two codes of a pair match in frequency on the straight line through each band's fine ends and sit either side of code 128. The figure is the summed time error: the time from the last rising zero crossing of s1 at or before the hop to the last one at or before 40 ns later, less their count of periods times the mean period of whole pairs of periods over the 12 ns after that. Referred to the settled period, the figure leaves out the pitch's rounding and the bend of the fine curve, which the loop sees as an ordinary frequency error.

The first run, on the ring of commit 97f0215 at tt, took the pairs in the order 31, 15, 47, 30 with 20 ns between pairs. Bit 5 changed between the pairs of 15 and 47, and the dwell before the 47 to 48 hop read 418.5 MHz where the same code read 408.2 MHz after the pair, so a change that was not judged left the next pair 2.5 % off for its whole first dwell. The pairs now run in band order (15, 30, 31, 47), so that bit 5 changes only between the last two, and 30 ns pass between pairs. On that ring the case read -530 ps for 31 to 32 and +101 ps for 32 to 31, against one TDC step of 27.6 ps.

`signoff sim` with several corners judges every row at each of them, so the rows of the hop case, one for each corner's TDC step, miss at the other corners. `make vco-table` therefore does not stop on the command's status, and tools/record_tables.tcl instead requires each corner's bench to have printed its last figure.
