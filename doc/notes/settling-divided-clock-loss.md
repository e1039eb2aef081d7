# Settling run: a lost divided clock in track

With the logic that sends a re-acquisition through the pitch state, the loop bench's settling run at tt never held lock in its last ten cycles (sign-off run of commit 417d8bf: locked = 0, final error 12.0 ps). The transistor run of the same commit locked at cycle 8.96. At every corner the settling run went to track at 75 ns, back to acquire at 216 ns and to track again at 536 ns, so the lock it showed was a second acquisition.

Cause: the behavioural oscillator held div_clk still until 10 ns before its first edge. The divided clock's reset synchroniser is released on its second div_clk edge, so it took the first two divided edges after the divider's restart, the two-bit Gray count of div_clk then read unchanged in ref_clk for three reference cycles, and div_lost fired. The chip's divider runs through reset and through the register writes, so its reset synchroniser is released long before the restart and the transistor run shows no such loss.

A first repair changed the logic instead (commit df263dc: a sequence entered with skip_acquire went back to track after a loss). It hid the bench's fault and is taken out. The logic bench passes without it (1419 checks, 0 failures, 13 failed checks in listed misses, `signoff sim signoff/euclase.toml logic` on the logic with the change removed), and no case of the logic bench needs it.

Fix: model/oscillator.va runs its divided clock from the deck's start at the frequency of the codes it is given. While div_start is high it holds div_clk low and draws its phase to where the divider stands just after a divided edge, and on div_start's fall it runs again, so the first divided edge comes 0.98 of a divided period after the fall. A gate opens the output only in a low part of its cycle, so a release never makes an edge of its own. Its high time is one ring period (duty 1/N). This is what the transistor divider does: a deck of the divider alone at tt, clocked at 800 MHz with N = 16, ran through reset with a 1.3 ns high pulse, held its output low while start was high, and gave its first edge 18.96 ns after start fell. The phase state stays within about half a reference period of the grid, so ngspice resolves it finely. The loop bench's settling run now counts the times the sequence leaves track after the comparison edge and whether lost_lock rises, and a settling run that does either is not locked.

Settling runs of the fit of each corner (schematic blocks, 40 cycles from the 200 ps start, run by a scratch copy of the loop bench that stops after the settling run): track from 75 ns to the end with no exit and no lost_lock at tt, ss and ff, lock at cycle 8.98, 8.99 and 9.98, worst error over the last ten cycles 11.2, 20.4 and 6.0 ps. The same deck with the oscillator and logic of commit 22c2bac leaves track once at tt (to acquire at 216 ns, back at 536 ns) while lost_lock stays low, so the exit count is the check that sees it.
