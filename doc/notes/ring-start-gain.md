# Ring: no oscillation with low drain loads

The first bare ring, with 400 ohm loads, a 20 um pair and 1.2 mA a stage, settled at its balanced operating point and never oscillated. A three-stage ring needs a small-signal gain of two a stage, and gm times 400 ohm was below that. The pair was widened to 30 um (length 0.3 um kept for flicker noise) and the top-band load raised to about 700 ohm, which gives a 0.4 V single-ended swing at the top band and starts reliably from an initial-condition kick.

Run not recorded. The runs came before commit 4def35e, which added this note.
