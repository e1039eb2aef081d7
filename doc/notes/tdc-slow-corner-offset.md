# First code late at the slow corner

At the slow corner the converter's range came out at 10 ps. The codes ran about one code high, so a 20 ps error already read two codes against 0.56 of a 35.6 ps step.

The comparators decide some time after the clock edge, and that delay scaled worse than the inverter step. It was about 75 ps at the typical corner and 114 ps at the slow corner, where the line step grows only 1.3 times. The extra delay moved every threshold earlier in error by most of a step.

The comparator tail was widened from 1.5 to 3 um and the latch nfets from 0.84 to 1.5 um, and the launch copy of the clock load follows the tail. The offset at the slow corner dropped by about 12 ps, and the first code now stays inside one code of the error at all three corners.

Run not recorded. The runs came before commit 4def35e, which added this note.
