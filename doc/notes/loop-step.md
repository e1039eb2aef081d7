# Loop bench: step, bypass and solver

A 100 ns piece of the closed-loop deck at tt (circuits of commit 770cd94, run alone on the eight-core machine, 2026-12-22) was run under several solver settings. With KLU and a 6.25 ps largest step it took 260 s of analysis, with 16,199 time points and 3.6 Newton iterations a point. The step limit sets the time points, since the error control alone takes about 100 a nanosecond. Device evaluation takes three quarters of the time.

| setting against KLU at 6.25 ps | analysis s | change |
|---|---|---|
| default sparse solver | 309 | +19 % |
| bypass=1 | 215 | -17 % |
| reltol=3e-3 | 266 | none |
| trtol=20 | 262 | none |
| gear, order 2 | 327 | +26 % |
| 25 ps largest step | 247 | -5 %, with 4,156 rejected points |

A 12.5 ps step with bypass, tried as the loop bench's setting in a whole run at ss, did not lock. Its worst error over the last ten cycles was 63.1 ps against the 49.1 ps that ±1.5 steps of 32.7 ps allow, and its period deviation was 3.45 ps against 0.91 ps in the 6.25 ps run of commit bea801c. The closed-loop transient took 1,999 s there with eleven runs sharing the machine. The same setting at tt and ff was stopped before its end. The commit of those runs is not recorded. That run also had ring fits at 25 ps with bypass and reference edges 5 ns apart, either of which may have caused the failure, so the 12.5 ps step is not ruled out. The loop bench keeps a 6.25 ps step without bypass until a run separates them, and is itself the reference run.

The ring fits on the top without the detector were then run at a 25 ps step, 50 steps a cycle at 800 MHz, in the sign-off run of commit 86fb82c. The closed loop at 6.25 ps did not lock at tt or ss there (worst errors over the last ten cycles 87.3 ps and 116.7 ps, fine presets 130 and 153 against 126 at tt before). The detector step deck had KLU in that run as well and read a 30.0 ps step at tt against 27.2 ps before. The fits therefore run at 6.25 ps again and the detector step deck without KLU, which is the setting that locked at every corner in the sign-off run of commit bea801c. That setting has not been run again since.
