# Normalisation at K = 0.45 with a residual

With a plant of K = 0.45 codes a cycle per LSB, a gain preset 25% off and 3 codes of residual frequency error, normalisation failed calibration or saturated the detector in the logic bench.

Cause: D is chosen from the preset gain (3 G / 8, here 4 LSB), so the residual left one half with about 1 LSB of net offset. That half needed 77 cycles to move 12 codes and passed the 64-cycle limit, which sets cal_fail. With the limit raised, the drift correction after each pair was rounded to whole codes, and at this K one code is 0.45 codes a cycle of drift. The remaining drift, with the two cycles of overshoot at each turn, walked the phase to the end of the detector within three pairs.

Fix: a half may last up to 127 cycles, every pair starts with the offset that moves the phase toward zero, and the correction moves the integrator in quarter codes. All six cases (K = 0.1, 0.25 and 0.45, each with +3 and -3 codes of residual) now read K within 5% and never saturate. Logic bench, Icarus, with the tt plant tables typed in from the sign-off run of commit bea801c and the detector step scaled to each K. The runs are not recorded. They came before commit 5c9a8d4, which added this note.
