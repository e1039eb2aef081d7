# Preset entry into track

A preset entry (ctrl 157: enable, skip_settle, skip_search, skip_norm, skip_acquire) loads the FINE preset and its fraction into the integrator and goes straight to track. The first cycles after it are a pull-in. The filter runs proportional only, at the acquisition alpha (twice tracking), with the integrator held at the preset, until the first error within the lock window (|e| ≤ 1.5 steps), or for 16 cycles at most, so that a preset far off in frequency still reaches the integrator. Tracking gains apply from the next cycle, and a later error outside the window does not start a second pull-in. While the divider restarts (the start cycle, a realign and the three discarded TDC results after either), the divided-clock monitor holds its stale count at zero.

## Failure in the transistor loop

The logic of commit 020fa2a asserted lock at cycles 36 (tt, ss) and 37 (ff) of 40 in the transistor loop bench, too late for the last ten cycles. Its worst error over those cycles was 44.7, 59.8 and 32.6 ps at tt, ss and ff, against 45.0, 49.1 and 31.8 ps allowed (`signoff sim` on the schematic). The status nibble that the bench records in loop_codes.data reads acquire from reference edge 13 at every corner, and track again only from cycle 20 (tt, ss) or 21 (ff).

The registers are written on reference edges 5 ns apart, so four reference edges pass for each divided edge. The monitor counts three edges without a divided edge and holds div_lost, and that flag was still set when ctrl 157 entered track. Track took it for a lost clock and fell back to acquire. Acquire needs 16 cycles within 4 steps before it returns to track, and lock needs lock_count (16) more, so lock could not come before cycle 36. Its integral gain, four times tracking, also wound the integrator up by about 1.5 codes at ss while the 200 ps start was pulled in (logic bench case below). The first logic had no clock monitor, so it stayed in track and locked at cycles 25 to 26.

With the monitor fixed alone, the logic bench still failed at -0.6 LSB of residual at ss (54.0 ps against 49.1 ps) and ff (50.4 ps against 31.8 ps, lock low over the last ten cycles). Integrating the start's phase error in track moved the integrator about 0.6 codes above the preset, on top of the residual, and the error then sat beyond 1.2 steps while the integrator came back at 0.01 to 0.03 codes a cycle. The preset already holds the frequency, so the start's phase error is now removed by the proportional path alone. A proportional-only pull-in at tracking alpha was also tried. At ff with +0.6 LSB it held lock two cycles too late, because at gain 30 one half step moves the fine code by 0.24 codes, so the code barely moved until the error reached 2.2 steps.

## Logic bench case

The case "preset entry into track from a 200 ps error" writes the registers as the loop harness does, on edges 5 ns apart with ctrl on edge 11, and the plant's divider is held while div_start is high. The error is set to +200 ps on edge 15 (cycle 1). The case judges what the transistor bench judges, which is lock high over cycles 31 to 41 and |e| ≤ 1.5 steps at cycles 32 to 41. Its plant takes each corner's figures from the transistor loop runs, with the ideal fine code placed 0, +0.6 and -0.6 LSB from the preset.

| corner | TDC step | fine LSB | gain | fine preset | error allowed |
|---|---|---|---|---|---|
| tt | 30.0 ps | 210.3 kHz | 46 | 126 + 54/256 | 45.0 ps |
| ss | 32.73 ps | 196.8 kHz | 53 | 148 + 113/256 | 49.1 ps |
| ff | 21.18 ps | 225 kHz | 30 | 120 + 59/256 | 31.8 ps |

On the previous logic the case reproduces the transistor runs. It falls back to acquire before the first compared edge, returns to track at cycle 20 (tt, ss) or 21 (ff), and asserts lock at cycle 36 (tt, ss) or 37 (ff), as on transistors. Its error stays within 12 ps of the transistor trajectory over the first ten cycles and within 23 ps over all 41. At ss the transistor error over the last ten cycles lay 10 to 15 ps further out (-47 to -60 ps against -36 to -44 ps), so there the case fails on lock alone.

The Icarus logic bench gives the cycle at which lock is first high, the worst error over cycles 32 to 41, and the number of cycles from 31 to 41 with lock low:

| corner | residual | previous logic | this logic |
|---|---|---|---|
| tt | 0 | 36, 42.8 ps, 5 low | 21, 6.9 ps, 0 low |
| ss | 0 | 36, 44.3 ps, 5 low | 21, 4.2 ps, 0 low |
| ff | 0 | 37, 32.0 ps, 6 low | 22, 7.3 ps, 0 low |
| tt | +0.6 LSB | 36, 37.5 ps, 5 low | 22, 6.8 ps, 0 low |
| ss | +0.6 LSB | 36, 8.7 ps, 5 low | 22, 32.2 ps, 0 low |
| ff | +0.6 LSB | 37, 37.8 ps, 6 low | 23, 12.9 ps, 0 low |
| tt | -0.6 LSB | 36, 62.8 ps, 5 low | 21, 40.4 ps, 0 low |
| ss | -0.6 LSB | 36, 58.4 ps, 5 low | 21, 31.4 ps, 0 low |
| ff | -0.6 LSB | none, 50.1 ps, 11 low | 22, 28.9 ps, 0 low |

The pull-in ended after six to eight cycles in every run.

The following runs used copies of the case that the bench does not keep. A sweep of the residual from -0.6 to +0.6 LSB in steps of 0.1 at every corner, with five jitter seeds, passed every run. The largest error was 94% of the allowance (ff, -0.6 LSB), because a residual above the proportional correction of one half step parks the error near the first code's edge at 1.2 steps until the integrator has taken it up. With the early edges 20 ns apart (one seed) the previous logic did not fall back to acquire, and it failed at ss with -0.6 LSB and at ff with -0.3 to -0.6 and +0.1 LSB. This logic passed every one of those runs. With residuals of ±3, ±6 and ±10 LSB and 300 cycles, both logics held lock over the last ten cycles without cal_fail.

The logic's unit tests give the pull-in's codes at e = +5 and +1 half steps, the held integrator, its end after 16 cycles, and a preset entry made while div_lost is set. The previous logic fails 44 of those checks. The logic bench runs above are not recorded. They came before commit 2753225, which added this note. On transistors this logic locks at cycles 22, 20.96 and 21.97 at tt, ss and ff (note "Mid-rise decode in the transistor loop").
