# Loop gain fixed-point formats

With rho in Q0.12 the smallest gain of interest (G = 1.5, bw = 8) gives rho = 0.00205, only 8.4 LSB, and its rounding error reaches 4.6%. At bw = 0 it reaches 90%. Alpha in Q4.8 has 1.7% at bw = 8 and 5.2% at bw = 0. Both miss the 2% allowed on alpha and rho for G from 1.5 to 25.

Alpha is now held in Q3.11 (Q4.11 with the acquisition doubling), rho in Q0.18 (Q2.18 with the fourfold acquisition rho), and the integrator carries 18 fraction bits on the fine code. The bw register selects an octave shift (bits 3:2) and a quarter-octave mantissa (bits 1:0), so that alpha = A·G and rho = R·G come from one 9 × 8 product each.

| bw[1:0] | alpha mantissa (Q0.12) | value | rho mantissa (Q0.17) | value |
|---|---|---|---|---|
| 0 | 262 | 0.064 | 179 | 0.064²/3 |
| 1 | 312 | 0.064 · 2^(1/4) | 253 | 0.064²/3 · 2^(1/2) |
| 2 | 371 | 0.064 · 2^(1/2) | 358 | 0.064²/3 · 2 |
| 3 | 441 | 0.064 · 2^(3/4) | 506 | 0.064²/3 · 2^(3/2) |

Over every bw setting and G from 1.5 to 25 the largest error against A·G and R·G is 0.94% on alpha and 1.33% on rho (both at the lowest settings), and 0.20% and 0.10% at bw = 8. At the reset values (G = 0x35, bw = 8) alpha is 868/2048 and rho is 2372/2^18 per half step. These errors and values are computed from the formats, not taken from a simulation run.
