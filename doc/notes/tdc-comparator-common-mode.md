# Comparators starved at the crossing

The first line was a single inverter chain, and each sense amplifier compared two adjacent taps. The codes came in pairs (3, 3, 3, then 5). Adjacent taps cross while both are near the same rail, near the supply on one pair and near ground on the next, and at ground the nmos input pair of the StrongARM is off.

A single line compared with a mid-supply reference failed in another way. With the tap at ground only the reference side conducts, at 0.9 V of gate drive over a stacked tail, and the decision took 450 ps. The edge had moved many taps by then, so unpassed taps read as passed on every other comparator.

The line is now two matched chains in antiphase, and comparator k compares tap k of one chain with tap k of the other. Away from the edge one input is always at the supply, so each comparator decides in about 0.2 ns, and the crossing sits near mid-supply. The complementary launch takes one more inversion, so its first inverters are lighter and a cross-coupled pair joins the two launch nodes. That brings the skew between the chains from 80 ps to 11 ps.

Run not recorded. The runs came before commit 4def35e, which added this note.
