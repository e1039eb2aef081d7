# Logic: the detector word registered for every reader

The TDC word is captured on the falling edge of ref_clk, as before, and registered again on the next rising edge, and every reader takes that copy (filter, calibration, hop check, lock detector and walk counters). No reader keeps a half-cycle path, and the loop has three cycles of delay in place of two. The gains were set again for it: α and ρ mantissas of 0.055·2^(q/4) and 0.055²/6·2^(q/2), a loop gain g = 0.11 a cycle at bw 8 with ρK = g²/6, registered in loop_gain, and bw 12 to 15 are refused beside 0 to 3. The sequencer blanks the words of a restart edge and the three after it (two before).

Every fixed window in calibration and track control moved by one cycle: normalisation's reference and end reads (cycle 2 of a half, and of the gap for the second half's end), the pitch state's home reference (cycle 2), its step reference (cycle 3) and its segment end (span + 3), and the hop check's reference and read (cycles 2 and 3) with its run the other way for four cycles in place of three. The loop bench's first two correction moves are read one edge later for the same reason.

## Failures met on the way

The logic bench on the three plant tables found these, one at a time (Icarus runs of scratch copies, not recorded):

1. At ff a relock from N = 8 to 16 ended in cal_fail. A pair that started from a phase brought in to within 8 half steps ran on past zero for the three cycles of delay, so its first half began 25 half steps out and saturated the detector before it had moved 24; the half then ran to its 127-cycle bound. A saturated word from the first half's end read on now makes the pair a bad pair: the phase is brought in and the pair taken again, and the pairs already summed stand (LF1). A pair brought in starts back toward zero.
2. Lock from reset grew from 766 to 801 cycles on average over N = 8 to 16 and ring scales 0.98 to 1.02 to 836 to 851, with a worst of 1048 at ss against the 1000 the architecture allows. Acquisition's integral slew with ρK = g²/6 is 0.37 of the two-cycle loop's, so a far preset took up to 250 cycles to pull in. A saturated word in acquire now doubles ρ again (8ρ), since the loop is open there and the slew alone sets the time. The normalisation's step D is scaled with the search's codes a count at N (3G/8 at N = 16, larger at lower N, where K is smaller), so that each half still lasts about four cycles. A half now ends once half its move shows and the move read three cycles on will reach 24 half steps at its rate so far, so the phase no longer overshoots by three cycles of the half's slope.
3. The gap between pairs was made to pull the phase in, and each pair to start from a phase predicted three cycles ahead. Normalisation then took 223 to 245 cycles at ss against 194 to 201, because most pairs waited for a pull-in, and lock from reset averaged 990 to 1014 cycles. It was taken out.
4. The pitch state's centring was made proportional only, to keep the integrator at the home frequency. A recentre case then failed to lock within 1400 cycles at tt and ss, and it was taken out.
5. A phase jump of 550 ps through normalisation still ended in cal_fail in 9 of 103, 26 of 110 and 5 of 116 runs on the tt, ss and ff tables. A jump inside a pair that saturated nothing gave a drift correction of D or more, which moved the held integrator by up to 27 codes, and the offsets could no longer cancel it. A pair whose words jump by more than 16 half steps from one cycle to the next (twice the fastest half's move) is now a bad pair too, and applies no correction. No run ended in cal_fail after that.
6. The first hop over a carry kept a pitch up to 52 codes off at ss and ff, because its refinement was bounded to 8 codes about the pitch the hop used and not the pitch the check left. The hop check now moves the pitch it refines about by its own correction.
7. LF2's first form cleared the lock detector's saturation and rail counts under cal_fail, so those losses could never fire. Only the lock claim now waits on cal_fail.

## Left as listed misses

- Detector frozen at 0 taps, at 1 tap late and at the smallest early code: the integral gain is 0.37 of the two-cycle loop's, so the ring walks 0.003 codes a cycle at tt and the first 1,000-cycle count outside W ± 1 ends 2,900 to 3,900 cycles after the freeze, past the case's two windows.
- Recentre targets at ss: the recentre's nominal 87-code move against the table's 123.6 codes at code 28 runs the phase about 930 ps out before the filter's first answer, against the detector's 860.
- Stopped reference at ss: the sequence starts again from settle, and lock from reset on the ss table takes longer than the case's 800 cycles.
- Normalisation at K = 0.45 (twice ff's K) with 3 codes of residual: the detector saturates for a cycle in some noise draws; K is still read within 10 %.
- First hop over bit 5's carry at ss and ff: the ring runs four cycles at the wrong pitch before the check's correction reaches it, and the detector saturates for a cycle; lock is kept.
