# A frozen detector kept lock

With the detector word held at one value while the divided clock ran, lock stayed high for the rest of the run. In the logic bench (tt plant table of the sign-off run of commit 22f9ca8), the sequencer of commit 72bbe19 kept lock through 8,000 cycles with the word frozen at 0, 1 or 12 taps late, or at the smallest early code. The integrator walked, the band hopped each time the fine code neared a rail, and every hop cleared the rail count, so nothing in track looked at frequency.

Cause: lock was cleared only by saturation, a fine code at a rail or a missing clock. A frozen word gives none of these.

Fix: in track the cycle counter keeps running over windows of 1,000 reference cycles, enabled from the fourth cycle of each window and read four cycles after it closes, so every window starts with the enable low for at least four cycles. A count outside 999 to 1,001 clears lock, sets lost_lock and sends the loop back to acquire. After a bad count, lock is claimed again only after a good count. Without that hold, a word frozen at 1 tap passes acquire's test within 16 cycles and track would claim lock again before the next window closed. The same low enable is kept when a write of ndiv restarts the sequence with skip_settle: settle then lasts four cycles instead of being skipped, so a track count never reaches the first search window.

In the logic bench of the commit that adds this note, each frozen case drops lock within the 2,016 cycles of two windows and never claims it again in the 8,000 cycles after, and the ndiv write in track with skip_settle lands the search in the band a clean search finds. The same cases against the logic of commit 72bbe19 are run by `make logic-against`.
