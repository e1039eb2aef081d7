# Loop bench: operating point stalls at the corners

With the ring refitted, the loop bench's first ring fit at ss sat for minutes in ngspice's pseudo-transient operating point after gmin and source stepping failed, and at ff the same happened before `rshunt=1e12` was added. The whole top holds many nodes that are only defined dynamically (the divider's TSPC stages, the comparators' latches, the open bottom plates of the band bank), so a static solution is hard to find and is not needed. The fit, detector and closed-loop decks now start from initial conditions (uic) with the ring kicked by .ic. The ring oscillates within a few nanoseconds, the fits measure from 12 ns (band search) and 60 ns (final code), and the closed loop reaches track only after 14 reference cycles.

Run not recorded. The runs came before commit 559ee78, which added this note.
