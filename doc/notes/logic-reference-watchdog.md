# Reference watchdog sampled near half the reference

With the watchdog's quiet limit cut from 64 to 16 divided cycles (so that a reference gap inside one 64-cycle search window is caught at the slowest trial band), the railed-fine case on the ff plant table never got past the search: the sequence restarted from settle every 50 cycles. The ring there ran 392.7 MHz in the first trial band, so div_clk was 24.5 MHz (Icarus, scratch copy of the logic bench, not recorded).

Cause: the watchdog sampled a toggle of ref_clk, a 25 MHz square wave. Sampled at 24.5 MHz it changes only at the 0.5 MHz beat, so it looked still for about a microsecond. With 64 cycles the same beat could fire at a div_clk closer to 25 MHz.

Fix: the watchdog samples a three-bit Gray count of ref_clk. Consecutive samples match only when the reference has moved a multiple of eight cycles between them, which needs a div_clk near 6.25 MHz, below the slowest trial band (about 14.6 MHz at ss with N = 16). The divided-clock check in the other direction keeps its two-bit Gray count, since in track div_clk runs near 50 MHz.
