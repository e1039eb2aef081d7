# Start and stop bend near zero error

The first detector took start and stop from the kit's or2_1 and and2_1 cells. Near zero error the interval between them did not follow the error. At zero it was 49 ps and at 100 ps it was 115 ps, so the first 30 ps of error moved the interval by only a few picoseconds.

The cause is the two gates themselves. When up and down rise together, the or gate's parallel pull-up turns on twice as hard and start comes early, while the and gate's series stack waits for both slow inputs and stop comes late. Both shifts widen the interval by a share of the input edge time, and the kit flops' outputs are slow.

The flop outputs are now tapered through three inverters to 20 ps edges, start and stop come from a transistor-level nand and nor of the inverted outputs, and each gate drives one small buffer inverter. The nor's series pull-up is split into two branches of opposite input order, so neither input is favoured. At the typical corner the bend is now 20 ps at zero error and gone by 30 ps, so the code at zero error is one and the transfer follows the error from the second code on.

Run not recorded. The runs came before commit 4def35e, which added this note.
