# Loop bench in two runs

The closed loop on transistors costs 4.7 to 5.9 CPU seconds a simulated nanosecond, because the ring's edges hold the step near 6 ps. Forty reference cycles from a 200 ps phase error therefore took 75 to 90 CPU minutes a corner, and with the fits the whole sign-off run came to 113.6 of CI's 120 minutes on eight cores. The loop bench now serves the specification's two-run form, and the one run of 40 cycles is the make target `make loop-full`.

## Runs

The bench fits the 800 MHz preset and the TDC step first (design note "Loop fit: three readings in one deck"), then starts two ngspice processes side by side, one thread each.

| run | blocks | start | length |
|---|---|---|---|
| settling | reference buffer, PFD and TDC on transistors, the oscillator and divider in Verilog-A (model/oscillator.va), the logic through d_cosim | fit's band, fine code, fraction and gain, lock_count 4, 200 ps error | 40 reference cycles |
| transistor | the whole transistor deck with loaded phases, the logic through d_cosim | the same | 20 reference cycles |

Both write lock_count, so the first divided edge meets reference edge 13 and the preamble is 130 ns. The reference after edge 13 is moved so that the divided edge is exactly 200 ps late, as in the one-run form.

The settling run's oscillator holds the divided edge's delay against N times the reference on an internal node in nanoseconds, not the absolute phase (design note "Settling run: the behavioural oscillator and divider"). Its frequency is the parabola of the fit, read at the fit's middle code with the slope there and the bend, times the nominal band ratio for any other band. Its first divided edge follows the comparison edge by the delay that the fit reads from phase0 to div_clk. That delay is modulo one ring period, about 1.25 ns at every corner, so the settling run meets the comparison edge about 1 ns off, as the transistor run does at ss, and in both runs the 200 ps start comes one edge later.

## Judgement

loop.locked is 1 only if both runs pass:

- settling: lock held over its last 10 cycles, and every phase error there within ±1.5 TDC steps;
- transistor: lock held, worst error within ±1.5 steps and mean period within 0.1 % of 1.25 ns over its last 10 cycles, exactly 16 rising edges of phase[0] between successive divided edges in every one of its 20 cycles, and a fine code moved with the sign of the 200 ps start after both the first and second words.

A word is captured on the fall after its reference edge and drives the code from the next rise, so the moves are read 3 ns after the second and third tracked edges, against the code 1 ns before the comparison edge. period_pp_ps spans the transistor run's 20 cycles, including the correction of the start, and power_mw is that run's mean over the same cycles. Every other figure names its run (settling_*, transistor_*). The harness logs the integrator with its 18 fraction bits at every reference rise, and the bench writes settling_cycles.txt and transistor_cycles.txt with each cycle's error, integrator and fine code.

## Results

`signoff sim` of the loop bench on 2026-12-24, schematic with wire estimates. The tt row ran on commit c52a75d with the fit of three decks, ss and ff on commit c3e2bb0.

| figure | tt | ss | ff |
|---|---|---|---|
| preset, band and fine | 14, 167.23 | 4, 92.26 | 25, 162.30 |
| settling: lock cycle, worst error over the last 10 of 40 | 25.05, 4.80 ps | 25.05, 11.89 ps | 25.05, 5.52 ps |
| transistor: lock cycle, worst error over the last 10 of 20 | 9.00, 6.29 ps | 8.95, 15.53 ps | 9.98, 4.31 ps |
| transistor: mean period error, count errors, code moves | 0.0023 %, 0, +12 and +12 | 0.0064 %, 0, +10 and +10 | 0.0036 %, 0, +11 and +11 |
| period deviation over the transistor run | 3.98 ps | 3.15 ps | 3.42 ps |
| power | 20.21 mW | 16.67 mW | 24.61 mW |
| CPU: fit, settling, transistor | 652, 278, 2641 s | 404, 283, 2579 s | 438, 309, 3160 s |

The period deviation over the transistor run is larger than the 0.35 to 0.47 ps of the one-run form's last 20 of 40 cycles, because its window holds the correction of the 200 ps start.

The loop bench at ff took 3906 CPU seconds (65 minutes), over the 60 minutes that one bench job may take, because its transistor run alone took 52.7 minutes. The next cut is the transistor run's preamble of 130 ns, a quarter of its length, which a start from the fit's settled node voltages would remove.
