# Band search: a count equal to the target dropped its band

The first logic bench run at 800 MHz searched down to band 25, which counted 64 divided cycles (804 MHz at mid code), and dropped it because a band was kept only for a count above 64. The search then ended on band 24 at 825 MHz, 3% fast and 176 codes below mid, which the fine range cannot reach. Acquire started at code 0 and had to walk.

Cause: the count resolves 1.6%, so a band that reads exactly 64 runs at or just above the target. Keeping only counts above 64 chose the faster neighbour, a whole band step away.

Fix: a band is kept when its count is at least 64. The last count then presets the fine code from the band that reads at or above the target. In the logic bench (benches/logic/logic_bench.sv, Icarus, with the tt plant tables typed in from the sign-off run of commit bea801c) the search now ends on band 25 and lock comes 686 cycles after enable. The runs are not recorded. They came before commit 5c9a8d4, which added this note.
