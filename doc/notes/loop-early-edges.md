# Loop bench: a larger time step, and faster early reference edges

Two ways to shorten the closed-loop run were tried at tt on the schematic, in `signoff sim` runs of the loop bench on the circuits of commit ee97c69, with three loop runs and two block benches sharing the eight-core machine.

The first eleven reference edges only reset the logic and write its registers, so they were placed 5 ns apart instead of 20 ns, which cuts 165 ns from the 1107 ns run. At the 6.25 ps step the loop locked at cycle 26.0, with a worst final error of 10.6 ps, a period deviation of 0.83 ps and 21.38 mW, the same as with 20 ns spacing (26.0, 0.83 ps, 21.4 mW in the sign-off run of commit bea801c). The closed-loop transient took 91 minutes of wall time there. The ring has 165 ns less to settle before track, and no run was made at ss or ff, so the spacing stays at 20 ns (loop::early_period) until it has been run at both.

A largest step of 25 ps, set by hand in a copy of the bench, did not lock at tt. Its worst error over the last ten cycles was 92.9 ps against the 40.8 ps that ±1.5 TDC steps allow, and its period deviation was 1.30 ps against 0.83 ps. The closed-loop transient took 90 minutes of wall time, about as long as the 6.25 ps run, because the ring and detector edges, not the step limit, set the step in the closed deck. The ring fits did run about twice as fast (12 minutes against 25 for the twelve fits and the detector step). A 12.5 ps run was stopped before its end. The loop decks therefore keep 6.25 ps, and the loop bench's time is cut by neither change yet.

The same runs showed that the evaluation windows ended exactly on the last written sample, whose time is rounded, so a window could end just past the data. The transient now runs 1 ns past the last window.

The 5 ns spacing was then run at ss in whole loop runs on the circuits of commit 770cd94 (2026-12-22, ring fits at 25 ps with bypass), and the loop did not lock. At a 6.25 ps step without bypass the worst error over the last ten cycles was 440.7 ps, and with a 12.5 ps step and bypass 63.1 ps, against 49.1 ps allowed. Those runs also fitted the ring at 25 ps, and fits at 25 ps later left the loop unlocked at tt and ss with 20 ns spacing too (doc/notes/loop-step.md), so the failure can't be laid on the spacing alone. The spacing stays at 20 ns, which held lock at every corner in the sign-off run of commit bea801c.
