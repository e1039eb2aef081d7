# Varactor bias: a resistor-referenced current into the ladder

var_bias was a divider from vdda, so its taps scaled with the supply and had no temperature term. The taps are now set by a current into a res_high_po ladder. Two self-biased loops make the current. In the first, an nfet's gate-source voltage (m1, 20/2) sits across an xhigh_po resistor, which gives a current nearly flat with temperature. In the second, two nfets at 1 and 8 times the width work in weak inversion and put their gate difference across a second xhigh_po resistor, which gives a current proportional to absolute temperature. pfet_01v8_lvt mirrors take 12 and 16 times the two references into the top of the ladder, about half the ladder current from each, so the taps rise about 1 mV/K with the varactors' falling threshold.

| tap | ring use |
|---|---|
| vf0, vf16 | low and high level of the 15 units and of bits 3 and 2 |
| vf4, vf12 | low and high level of bit 1, the middle half of the window |
| vf6, vf10 | low and high level of bit 0, the middle quarter of the window |

## Taps

Operating points of var_bias alone, by hand on the headers that signoff writes for the vco bench and with its ngspice settings (compatibility mode hsa), with the models of each corner at 1.8 V and the three temperatures (2026-12-24, the circuit of this note).

| models | temperature | vf0 | vf4 | vf6 | vf10 | vf12 | vf16 |
|---|---|---|---|---|---|---|---|
| tt | -40 °C | 0.485 V | 0.544 V | 0.573 V | 0.632 V | 0.661 V | 0.720 V |
| tt | 27 °C | 0.533 V | 0.597 V | 0.629 V | 0.693 V | 0.725 V | 0.789 V |
| tt | 125 °C | 0.627 V | 0.700 V | 0.736 V | 0.810 V | 0.846 V | 0.920 V |
| ss | -40 °C | 0.440 V | 0.493 V | 0.519 V | 0.572 V | 0.598 V | 0.651 V |
| ss | 27 °C | 0.488 V | 0.546 V | 0.575 V | 0.633 V | 0.662 V | 0.720 V |
| ss | 125 °C | 0.576 V | 0.643 V | 0.677 V | 0.744 V | 0.777 V | 0.844 V |
| ff | -40 °C | 0.529 V | 0.593 V | 0.625 V | 0.690 V | 0.722 V | 0.787 V |
| ff | 27 °C | 0.577 V | 0.647 V | 0.682 V | 0.752 V | 0.787 V | 0.856 V |
| ff | 125 °C | 0.682 V | 0.762 V | 0.803 V | 0.883 V | 0.923 V | 1.004 V |

At tt vf0 rises 0.72 mV/K from -40 to 27 °C and 0.95 mV/K from 27 to 125 °C. At 27 °C and tt models vf0 is 0.514 V at 1.71 V and 0.553 V at 1.89 V, 0.22 V/V against the divider's 0.295 V/V. The mirrors' channel-length modulation sets that figure, and longer mirrors made the start-up too slow (below). The bias draws about 0.5 mA.

The vco bench prints the taps of its own corner (figures vf0_v to vf16_v) from its first run.

## Design failures on the way

- With pfet_01v8 mirrors the threshold loop rested in a second state, with m2 fully on as a switch and m1 off, because the pfet's drop near 1.1 V, m2's gate-source voltage and the reference left no room under 1.8 V. The mirrors are pfet_01v8_lvt.
The start-up and ringing runs below were transients of var_bias alone by hand without the hsa compatibility mode that signoff sets.

- xhigh_po was chosen for its falling resistance (tc1 of -2.47e-3 in the kit's model card), but the kit writes its body as a resistor with an expression, and ngspice gave it no temperature change (51.40, 51.41 and 51.37 kΩ at -40, 27 and 125 °C for w=0.35 l=7). A threshold over it gives a flat current, so the second, ptat loop was added.
- In a uic transient both loops stayed at zero current. A start-up that injected into m1's gate turned m1 on and held m2 off; one that pulled the mirror gate hard latched the loop in the switch state. The start-ups are now weak 0.42/0.5 pull-downs on the mirror gates, released by a sense inverter on the loop's own node.
- Without a capacitor the threshold loop rang between gate voltages of 0.38 and 0.76 V. A 0.2 pF capacitor on m1's drain makes the dominant pole, and from a uic start the taps settle within 1 % by 32 ns at tt. That is still too slow for the loop bench's ring fit, which read the ring from 12 ns (note "Loop bench: ring fit read before the varactor bias settles").
- Mirrors of 16/1 for supply rejection put about 2 pF on the gate lines and took the start to 60 ns, so they are 8/0.5.
