# Acquire started from the phase the search left

After the band search the plant's phase error was about 11 ns, left from the slow bands counted during the search. The detector saturated late while the ring ran fast, so acquire drove the fine code the wrong way for some 30 cycles before the phase slipped round.

Cause: the divider had been restarted only when the sequence started, so acquire inherited whatever phase the search had accumulated.

Fix: the sequencer pulses div_start on the cycle the search ends and discards the three detector results after it, as it does at the start. Acquire now begins within one divided period of zero phase. Logic bench, Icarus, with the tt plant tables typed in from the sign-off run of commit bea801c. The runs are not recorded. They came before commit 5c9a8d4, which added this note.
