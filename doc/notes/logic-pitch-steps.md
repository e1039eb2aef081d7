# Pitch measurement saturated the detector

With the plant's pitch 25% above the nominal 144 codes, the first hop in track moved the integrator by about 147 codes instead of 184, the detector saturated for 12 cycles and lock was lost for 91 cycles.

Cause: no code can move 144 codes both ways, since that needs a code of at least 144 and at most 111. From code 92 the step down could move the integrator only 92 codes, so the step changed the frequency by about 92 LSB. The detector then moved 12 codes a cycle, the 12-code stop and the two cycles of loop delay let it run to saturation, and the slope read low.

Fix: each neighbour is measured twice with a band step that lasts one cycle, the integrator moved by P0 or as far as its rail allows and moved back on the next cycle. Down and up steps alternate, so their phase steps partly cancel. The pitch is the move plus the mean phase step against the home slope over 2K. In the logic bench the first hop now lands 2 codes from the settled code and holds lock (Icarus, with the tt plant tables typed in from the sign-off run of commit bea801c and the fine gain divided by 1.25). The runs are not recorded. They came before commit 5c9a8d4, which added this note.
