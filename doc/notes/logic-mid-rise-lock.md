# Mid-rise decode in the transistor loop

A logic with the decode e = sign × (taps − ½), the whole sequencer, the loss-of-lock monitors and a preset entry into track with the fit's fraction byte was built and passed its own logic bench (105 checks against a plant from the tt band table and detector transfer) and the unit tests, which caught all nine FL11 mutants. It was then run in the transistor loop bench from its presets, with early reference edges 5 ns apart (`signoff sim` runs on the schematic, 2026-12-23).

| corner | lock asserted | worst error, last 10 cycles | allowed (1.5 steps) | period deviation | fine preset |
|---|---|---|---|---|---|
| tt | cycle 36 | 44.7 ps | 45.0 ps | 0.40 ps | 126.21 |
| ss | cycle 36 | 59.8 ps | 49.1 ps | 0.31 ps | 148.44 |
| ff | cycle 37 | 32.6 ps | 31.8 ps | 0.81 ps | 120.23 |

No run counts as locked, because lock must be high over the last ten of the 40 cycles. The first logic, with taps + ½, locked at cycles 25 to 26 at every corner with the same early edges (doc/notes/loop-early-edges.md).

At ss the error fell from 200 ps to zero in nine cycles, faster than with the first logic, then overshot and drifted about 2.8 ps a cycle to -60 ps and stayed between -48 and -60 ps. The line reads one tap for every error up to about 1.2 steps, which the new decode takes as half a step, so near zero the filter sees a third of the error that the first logic saw. The proportional path then moves the fine code by less than half an LSB, rounding leaves the code where it was, and only the integrator, at about 0.01 LSB a cycle at bw 8, pulls the phase back. The loop therefore settles more slowly than 40 cycles allow after the overshoot of the 200 ps start.

The logic in rtl/ is still the first one. The new logic waits for a start that meets the 40-cycle run: a smaller overshoot (acquire gains for the first cycles after a preset entry, or a smaller preset error) or fine-code dither below one LSB, each to be run on transistors at every corner.
