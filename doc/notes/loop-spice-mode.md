# Design runs outside sign-off: frequency 0.7% low

A ring fit deck run by hand gave 794.2 MHz where the same deck under the sign-off command gave 800.0 MHz. The sign-off command starts ngspice with `set ngbehavior=hsa`, which the kit's netlists need so that the scale option reaches every instance parameter. Without it the junction areas and perimeters are read at another scale, and the ring loads change. The loop steps, which run outside sign-off, now write a .spiceinit with that setting and point HOME at their run folder.

Run not recorded. The two runs came before commit 7ca8734, which added this note.
