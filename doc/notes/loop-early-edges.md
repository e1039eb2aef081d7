# Loop bench: faster early reference edges, a larger step and bypass

The first eleven reference edges only reset the logic and write its registers, so they come every 5 ns instead of 20 ns, which cuts 165 ns from the 1107 ns closed-loop run. The setting was chosen against the 20 ns reference run (`make loop-reference`) on the same circuits, and each figure below is from the schematic.

| corner | run | early edges | lock cycle | worst error, last 10 cycles | period deviation | power |
|---|---|---|---|---|---|---|
| tt | sign-off run of commit bea801c | 20 ns | 26.0 | | 0.83 ps | 21.4 mW |
| tt | `signoff sim`, circuits of commit ee97c69 | 5 ns | 26.0 | 10.6 ps | 0.83 ps | 21.38 mW |
| ss | sign-off run of commit bea801c | 20 ns | 25.0 | | 0.91 ps | 17.4 mW |
| ss | `signoff sim`, circuits of commit 2c2a36f | 5 ns | 25 | 13.0 ps | 0.92 ps | 17.39 mW |
| ff | sign-off run of commit bea801c | 20 ns | 26.0 | | 0.51 ps | 26.0 mW |
| ff | `signoff sim`, circuits of commit 2c2a36f | 5 ns | 25.98 | 6.4 ps | 0.50 ps | 25.99 mW |

Lock cycles agree within 0.02 cycles and period deviations within 0.02 ps. The ss and ff runs took 60.6 and 76.3 CPU minutes with about nine runs sharing the eight-core machine, 3535 and 4484 s of it in the closed-loop transient.

Earlier runs at ss with 5 ns spacing did not lock (worst errors of 440.7 and 63.1 ps), but those also fitted the ring at 25 ps, which alone left the loop unlocked at tt and ss (note "Loop bench: step, bypass and solver"). The commits of those two runs are not recorded.

## Bypass

With `bypass=1` in the closed-loop deck as well as the 5 ns spacing, the loop did not lock at ss on the circuits of commit 2c2a36f. The worst error over the last ten cycles was 85.5 ps against the 49.1 ps that ±1.5 steps allow, the first divided edge after the restart came 91.4 ps from its reference edge against -14.5 ps without bypass, and the period deviation was 1.15 ps. The closed-loop transient took 2992 s against 3535 s without bypass. Bypass skips the evaluation of devices whose terminal voltages have barely moved, which in this deck moves the divided edge by tens of picoseconds, so it is not used. The tt and ff runs of that setting were stopped once ss had failed.

## Step

A largest step of 25 ps did not lock at tt (worst error 92.9 ps, period deviation 1.30 ps against 0.83 ps), and its closed-loop transient took as long as at 6.25 ps, because the ring and detector edges, not the step limit, set the step in the closed deck. ngspice also reduces trtol to 1 for XSPICE devices, which is why a larger trtol changed nothing. The loop keeps 6.25 ps. The commit of the 25 ps run is not recorded.

## With the mid-rise logic

The logic with the mid-rise decode and the preset entry was checked against the same reference (`signoff sim` runs on the schematic, 2026-12-23). The 5 ns runs used the logic of commit 2753225 on the circuits of commit 70d43f6 with that commit's fits, and the 20 ns runs (`make loop-reference`) used commit 75ddcad, whose fits pick the same bands and fine codes within 0.01 of a code.

| corner | early edges | lock cycle | worst error, last 10 cycles | period deviation | power |
|---|---|---|---|---|---|
| tt | 20 ns | 21.96 | 6.84 ps | 0.379 ps | 21.38 mW |
| tt | 5 ns | 22 | 7.97 ps | 0.379 ps | 21.38 mW |
| ss | 20 ns | 20.97 | 9.74 ps | 0.309 ps | 17.39 mW |
| ss | 5 ns | 20.96 | 9.22 ps | 0.311 ps | 17.39 mW |
| ff | 20 ns | 22 | 8.62 ps | 0.524 ps | 25.99 mW |
| ff | 5 ns | 21.97 | 8.31 ps | 0.513 ps | 25.99 mW |

Lock cycles agree within 0.04 cycles and period deviations within 0.011 ps.
