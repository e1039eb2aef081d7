# Pitch read to a TDC step, and the clamped step's dependence on K

The pitch state of commit 72bbe19 read each band pair from two one-cycle steps. On a 50-run sweep of the ring scale from 0.97 to 1.03 (logic bench, tt plant table of the sign-off run of commit 22f9ca8) 5 runs read a pitch more than 7 codes off and 5 saturated the detector. With the phase and the home slope fixed first, a second cut still missed in 7 runs, worst 10.2 codes.

Cause: a one-cycle step is read as the difference of two codes, so it carries up to one TDC step of error, which is 1/K codes, about 8 codes at K = 0.126. The direction whose move is clamped at a rail is worse. At a code of 55 the step down moves the integrator 55 of about 148 codes, the phase moves 12 steps, and the 8 % error of the measured K (G of 69 against 63.5) became 10 codes.

Fix, in three parts:

| part | what it does |
|---|---|
| centring | before every step the loop runs with tracking gains until the phase is within 2 steps for two cycles, then holds and reads the home slope over up to 9 cycles |
| offset before the step | a clamped move is made up by a fine offset of the other sign during the 4 cycles before the step, about a quarter of the shortfall a cycle. The phase step is then small and is read against a known offset, so K hardly enters |
| repeats | each direction is stepped four times. Later steps move by the estimate so far and repeat as 2, 4 or 8 blocks when the first step was small, so one code of error is spread over several cycles |

A step that still saturates is taken again, first as one block and then with its move shifted by 13 TDC steps of phase, and a third saturation fails calibration. On the same sweep every pitch is now within 6.6 codes of the plant's pitch at the hop point (code 240 going down and 15 going up), and no step saturates. With K = 0.45 and the pitch 40 codes above or below P0, both pitches land within 3.7 codes and the first hop keeps lock. With the pitch 40 codes above, the first steps saturated the detector for 7 cycles in all and were taken again, as the plan allows.

Cost: the pitch state now takes about 300 cycles instead of about 40, so lock from reset takes 950 and 938 cycles (19.0 and 18.8 µs) at 800 and 400 MHz on the tt table and 1,019 and 989 cycles on the ss table, against 686 and 701 cycles for the logic of commit 72bbe19 on the older tt table. These are logic bench figures on its event-driven plant, not transistor runs.
