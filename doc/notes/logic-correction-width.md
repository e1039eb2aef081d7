# Drift correction read as a huge move

In the first closed-loop run of normalisation the integrator jumped from 101 to 0 after the first pair, where the pair's drift called for about -2 codes.

Cause: the correction magnitude was written as step * (negative ? -slope_total : slope_total), with step unsigned. The whole expression was then unsigned, slope_total was zero-extended to the product's width before the negation, and a negative total became a large positive number.

Fix: the absolute value is taken at the slope's own width first and then multiplied. Logic bench, Icarus, with the tt plant tables typed in from the sign-off run of commit bea801c. The runs are not recorded. They came before commit 5c9a8d4, which added this note.
