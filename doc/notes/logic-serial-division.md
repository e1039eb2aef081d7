# Normalisation with serial dividers

The normalisation's slopes, its drift correction and the gain went through one combinational divider of 20 by 16 bits, which is unlikely to close at 50 MHz at the slow corner. With a serial divider of four quotient bits a cycle in its place (five cycles a quotient), lock from reset at N = 12 to 16 on the tt table and at every N on the ff table first ended in cal_fail, and once that was mended the gap between pairs had grown from 4 to about 15 cycles and the normalisation from 114 to 193 cycles to 233 to 302 (N = 8 to 16 on the three tables, Icarus runs of scratch copies of the logic bench on the split logic, not recorded).

Causes, found one at a time:

1. A slope finishing on the edge on which the next one started lost its result, since the start cleared the running flag after the finish had set it. The finish is now taken first.
2. The drift correction waited for the second half's slope and then took its own five cycles, so the phase drifted at the uncorrected rate for about 15 cycles. The correction is now taken from the cross products of each half's phase step and length, D (m+ c- + m- c+) / (m- c+ - m+ c-), which are known a cycle after the second half ends, in a short division of three cycles on a second divider, and the next pair starts on the same edge. The slopes for the gain still go through the first divider, and each pair's span joins the sum once its second slope is in.
3. Even so the gap is two cycles longer than before, and at K = 0.45 with a preset three codes off the phase left a gap 45 half steps out, so the next pair saturated the detector for 6 to 28 cycles. A phase left more than 16 half steps out is now brought in by the first half's offset before its reference is taken, for 16 cycles at most.

With these the normalisation takes 147 to 219 cycles and lock from reset 704 to 842 cycles over N = 8 to 16 on the three tables, and every normalisation case passes without saturation in the bench run of commit 6378226.
