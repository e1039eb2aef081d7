# Buffer duty cycle and delay

The first phase_buffer gave a duty cycle of 34.5% and about 470 ps of delay at 800 MHz (tt, schematic). The single-ended stage ran on 70 uA into about 20 fF, so its output slewed between 0.4 V and 1.8 V. The middle of that swing is near 1.1 V, while the first inverter switched at 0.87 V, so the falling edge reached the threshold late. The fix raised the single-ended tail to about 230 uA, reduced the first inverter to 1/5 um so that it loads the node less and switches near the middle of the swing, and sized the output stage for equal rise and fall into 250 fF. The duty cycle is now 50.0% at tt and stays within 45% to 55% from the slow to the fast corner.

The divider buffer has two inverters after the amplifier instead of three, so its first version was inverted. Its amplifier inputs are swapped, and the dummy swaps them too so that both present the same pins to the ring.

Run not recorded. The figures come from runs on the schematic made before commit d35ebe0, which added this note.
