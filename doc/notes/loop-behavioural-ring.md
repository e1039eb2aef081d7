# Behavioural ring: operating point charges the phase integrator

Once the loop decks computed an operating point instead of starting from zero, the behavioural step slowed from 95 s to an estimated hour. The behavioural ring integrates its phase on a capacitor with a 1e15 ohm leak, and at the operating point its current source of about 5 A charged that node to some 5e15 V. The sine of that phase lost its precision and the time step collapsed. The integrator current is now gated by time > 0, so the phase starts at zero.

Run not recorded. The runs came before commit 7ca8734, which added this note.
