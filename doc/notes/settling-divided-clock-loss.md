# Settling run: a lost divided clock in track

With the logic that sends a re-acquisition through the pitch state, the loop bench's settling run at tt never held lock in its last ten cycles (sign-off run of commit 417d8bf: locked = 0, final error 12.0 ps). The transistor run of the same commit locked at cycle 8.96.

What was seen, with a copy of the cosimulated harness printing the clock monitor each reference cycle and the settling deck of that run rerun at tt: in track the divided edge arrives 0.05 to 0.2 ns after the reference edge, the two-bit Gray count of div_clk reads unchanged in ref_clk for three cycles from about cycle 4, div_lost fires at 216 ns and the loop goes back to acquire. The logic of commit 2bc4ab0 does exactly the same in this deck; it went from acquire straight back to track and locked again by cycle 28, which is why the bench passed. With skip_norm the new logic went from acquire to the pitch state, which took the rest of the run.

Fix for the bench's preset entry: a sequence entered with skip_acquire (direct entry into track) goes back to track after a loss as it entered, and never runs the pitch state; its first hop over each pair is the checked one. Rerun of the settling deck: loss at 216 ns, track again at 556 ns, lock from 636 ns to the end of the run.

Left open: why the Gray count reads still for three cycles. The reference watchdog in the other direction also reads its count still for two cycles at the same time, so the cause is likely in how near-coincident edges reach the cosimulated logic rather than in the counts, but this was not established. The transistor run, whose divided edge comes from the divider on transistors, shows no such loss.
