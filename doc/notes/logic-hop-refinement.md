# Hop refinement during a fast temperature ramp

A ramp of the ring from 27 to 125 °C over 1,000 reference cycles and back (the ring 6.42 % slower hot, the held-band figures of pending's temperature_hold) is run in the logic bench on the tt and ss plant tables of the sign-off run of commit 22f9ca8. On the logic of commit 72bbe19 the stored pitches ended 27 to 53 codes off, and at ss lock was lost.

Causes, found one at a time:

1. The hop is read 128 cycles after it, less the integrator's slope over the 128 cycles before it. With snapshots every 128 cycles the slope was often not ready at the next hop, so it was taken as zero and the pitch read 102 against 153. Snapshots are now taken every 64 cycles and restart at the read, so a slope is ready 128 cycles after it.
2. At ss the first hop came 175 cycles into the ramp, while the integrator was still speeding up, and its slope read 26 codes per 128 cycles against 53 later. A hop whose two 64-cycle halves differ by more than 4 codes is not read.
3. The hop fired on the integrator code, while the proportional term had already pinned the fine code at 255. The hop then stepped the ring harder than the pitch, the phase error collapsed and rebuilt over about 130 cycles, and the integrator read 128 cycles on carried that transient (181 against 162). The hop now fires and rearms on the fine code.
4. A refinement may move the pitch by 8 codes at most, so one bad read cannot throw a pair far off.

Pitches are kept for the eight band pairs around the calibrated band, which is more than the drift from -40 to 125 °C needs. A pair read after a hop seeds its unread neighbour beyond it. A pair outside the eight uses the nearest one kept.

With these, both tables pass the ramp with no lost_lock, and every stored pitch is within 5.5 codes of the plant's pitch at the hop point. In the logic's own unit tests, the rail cases now start in the end band on their side, because a preset beside a rail hops at once now that the hop is armed on entry to track.
