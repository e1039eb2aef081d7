# Ring: varactor fingers as one instance with m

A fine unit is four 0.7/0.3 nfet_01v8 fingers on each output. Written as four instances, the array had 130 varactor instances a stage, and the vco bench took 36.6 and 51 CPU minutes at tt and ff. A single 2.8/0.3 device would not do, because the kit scales a corner's threshold shift with the instance width (the delvto term of sky130_fd_pr__nfet_01v8), so it would not track a 0.7 µm finger.

ngspice applies an m on a kit subcircuit instance to every device inside it, and the kit's delvto and bin are taken from the instance's own w and l. One instance of w=0.7 l=0.3 m=4 therefore keeps one finger's bin and threshold shift. The ring now holds a unit as one instance with m=4 and bit 3 as one with m=2, so a stage has 38 varactor instances again.

## Check

Four separate 0.7/0.3 instances were compared with one instance of m=4 and with one 2.8/0.3 instance, in op and ac decks by hand on the headers that signoff writes for the vco bench, with and without its hsa compatibility mode, which gave the same figures (2026-12-24).

| corner | drain current, four instances | m=4 | one 2.8 µm device | gate capacitance, four instances and m=4, Vg 0.9 to 1.7 V |
|---|---|---|---|---|
| tt | 73.27 µA | 73.27 µA | 71.95 µA (−1.8 %) | equal at every bias, 2.83 to 7.12 fF |
| ss | 64.20 µA | 64.20 µA | 67.36 µA (+4.9 %) | equal at every bias, 2.93 to 6.91 fF |
| ff | 85.58 µA | 85.58 µA | 79.17 µA (−7.5 %) | equal at every bias, 2.87 to 7.30 fF |

The current is at Vgs = Vds = 0.9 V. The capacitance is the gate's at 1 GHz with the joined source and drain at 0.65 V.
