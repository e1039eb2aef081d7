# Closed loop: fine preset off by three codes

The first transistor loop at tt started from a 200 ps phase error with the fine code preset to 46, fitted on the ring alone. Its error crossed zero after eight cycles and then ramped to -66 ps at about -5 ps a cycle. The fine code settled near 43, so the preset had put the ring about 400 kHz fast, and the integrator needed some 30 cycles to remove that. Lock was never asserted.

Two causes added up. The first fit extrapolated from codes 96 and 160 with a secant, and the fine curve bends. The ring was also measured 12 to 30 ns after its start, while it still runs about 0.02% slow, so the fitted code came out high. The fit now runs on the whole analog top with the codes held and the reference quiet, so that the ring carries its real loads and the same time step as the loop. The secant estimate is then corrected twice at the code itself, measured 60 to 100 ns after the start.

Run not recorded. The loop runs came before commit 7ca8734, which added this note.
