# Divider bench: operating point with start low

The first restart deck had start low at time zero, so the divider was not held at the operating point and its dynamic nodes floated. Every corner then needed gmin stepping, and at ss with the reference settings (no bypass) gmin and source stepping both failed. The run went on to a pseudo-transient operating point and was stopped after 13 CPU minutes without a result.

start is now high from time zero and falls on the second reference edge, so the hold devices set the divider's state at the operating point and the ring starts with the divider held. The cut run at ss on commit 4e0d9ef (div bench, `signoff sim`) then converged by dynamic gmin stepping and took 104 s of CPU in all. The commit of the stopped reference run is not recorded, and that run was not repeated.
