# Length of the pitch state

On the final ring's plant tables the pitch state took 158 to 299 cycles (N = 8 to 16 at tt, ss and ff, Icarus runs of a scratch copy of the logic bench on the logic of commit 2bc4ab0, not recorded), against 150 allowed, and lock from reset took up to 1,022 cycles at ss with N = 9.

Causes: eight steps of which six were read over up to eight cycles; the home slope read over nine cycles before every step; and a nominal pitch of 144 codes at every N, while the final ring's pitch at N x 50 MHz runs from about 87 codes at N = 16 to 146 at N = 8. Steps moved too far were clamped at the rail and biased, which at ss took 43 cycles a step.

Fix: four steps, down and up in turn. The first each way lasts one cycle from the nominal pitch at N (a table of nine values, the geometric mean over the three tables at N x 50 MHz), the second moves by the first one's reading and runs longer where that reading was small, at most two blocks when biased. The home slope is read over about twice the step's length. A new step starts only before cycle 112, and the state ends at cycle 128 once each direction has a reading, or fails calibration without one. The last reading each way is kept. The search's codes per count also come from a table at N. The pitch state now takes 71 to 91 cycles and lock from reset 676 to 788 cycles over the same runs.
