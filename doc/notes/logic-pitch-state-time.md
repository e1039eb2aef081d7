# Length of the pitch state

On the final ring's plant tables the pitch state took 158 to 299 cycles (N = 8 to 16 at tt, ss and ff, Icarus runs of a scratch copy of the logic bench on the logic of commit 2bc4ab0, not recorded), against 150 allowed, and lock from reset took up to 1,022 cycles at ss with N = 9.

Causes: eight steps of which six were read over up to eight cycles; the home slope read over nine cycles before every step; and a nominal pitch of 144 codes at every N, while the final ring's pitch at N x 50 MHz runs from about 87 codes at N = 16 to 146 at N = 8. Steps moved too far were clamped at the rail and biased, which at ss took 43 cycles a step.

First fix: four steps, down and up in turn, the first each way one cycle long from a nominal pitch at N (a table of nine values, the geometric mean over the three tables at N x 50 MHz), the second from the first one's reading, and a bound on the state. The state took 71 to 91 cycles, but the pitch read at its own code missed by up to 7.8 codes at tt and 9.4 at ss in 50 ring scales, since a second step kept short after a large first step read the detector's wide first code.

Second fix: every second step runs eight cycles, or four blocks when biased, and the home slope is read over four or sixteen cycles (a shift, not a division). No step starts after cycle 120 and the state ends at cycle 140 once each way has a reading. In the bench run of commit 6378226 the pitch state took at most 122 cycles, and every pitch that stays inside the rails from its own code read within 3.1 codes. A pitch that would carry the code past a rail from there is read through a move clamped at the rail, and the part of it beyond the rail is scaled by the home band's fine gain; on the ss table, where the next band's gain is 8.5 % lower, such readings missed by up to 9.5 codes. They are corrected at the first hop over the pair (design note "Hops over carries on the final ring's tables").
