# Mid-rise decode in the transistor loop

A logic with the decode e = sign × (taps − ½), the whole sequencer, the loss-of-lock monitors and a preset entry into track with the fit's fraction byte was built and passed its own logic bench (105 checks against a plant from the tt band table and detector transfer) and the unit tests, which caught all nine FL11 mutants. It was then run in the transistor loop bench from its presets, with early reference edges 5 ns apart (`signoff sim` runs on the schematic, 2026-12-23, with the logic of commit 020fa2a as given in the note "Preset entry into track").

| corner | lock asserted | worst error, last 10 cycles | allowed (1.5 steps) | period deviation | fine preset |
|---|---|---|---|---|---|
| tt | cycle 36 | 44.7 ps | 45.0 ps | 0.40 ps | 126.21 |
| ss | cycle 36 | 59.8 ps | 49.1 ps | 0.31 ps | 148.44 |
| ff | cycle 37 | 32.6 ps | 31.8 ps | 0.81 ps | 120.23 |

No run counts as locked, because lock must be high over the last ten of the 40 cycles. The first logic, with taps + ½, locked at cycles 25 to 26 at every corner with the same early edges (note "Loop bench: faster early reference edges, a larger step and bypass").

The status lines of the runs show why. The logic was in acquire from reference edge 13 at every corner and came back to track only at cycle 20 (tt, ss) or 21 (ff). With the registers written on edges 5 ns apart, four reference edges pass for each divided edge, so the new divided-clock monitor had already flagged a lost divided clock when the preset entered track, and track fell back to acquire. Acquire needs 16 cycles within 4 steps and lock 16 more, so lock could not come before cycle 36. The first logic has no such monitor. A case of the logic bench that writes the registers as the loop harness does, with each corner's step, LSB and gain, reproduced the transistor runs to within 23 ps of phase error and the same lock cycles.

A second cause showed in that case. Integrating the 200 ps start winds the integrator about 0.6 codes off the preset, and near zero the mid-rise decode reads every error up to about 1.2 steps as half a step, so a residual of -0.6 LSB still failed at ss and ff once the monitor was mended. The fix clears the monitor's count at a start or realign and during the three discarded cycles after it, and pulls in after a preset entry on the proportional path alone at acquisition gain, with the integrator held, until the first error within 1.5 steps or for 16 cycles at most (note "Preset entry into track"). The logic bench runs in this note are not recorded.

With that fix the logic locks in the transistor loop bench at every corner (`signoff sim` runs on the schematic of the circuits of commit 70d43f6, 2026-12-23, with the fits of that commit and the logic of commit 2753225):

| corner | lock asserted | worst error, last 10 cycles | allowed (1.5 steps) | period deviation | fine preset |
|---|---|---|---|---|---|
| tt | cycle 22 | 7.97 ps | 45.0 ps | 0.38 ps | 126.21 |
| ss | cycle 20.96 | 9.22 ps | 49.1 ps | 0.31 ps | 148.44 |
| ff | cycle 21.97 | 8.31 ps | 31.8 ps | 0.51 ps | 120.23 |

Lock now comes three to five cycles earlier than with the first logic, and the error over the last ten cycles moves between 1 and 9 ps.
