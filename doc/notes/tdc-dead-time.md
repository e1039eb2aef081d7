# Edges absorbed after the far errors

The tdc bench sweeps the error to ±19 ns (T − 1 ns), which leaves 1 ns between the later edge of one pair and the earlier edge of the next. The detector is blind for longer than that. Its reset is asserted through a clkdlybuf4s50_1 after stop and released through the same cell after stop falls, so the flops take no edge until 1.3, 1.7 and 2.3 ns after the later edge of a pair at ff, tt and ss. Those times are reset_b's release after the zero-error cycle ahead of -19 ns, read from runs of the bench on the schematic (at ss from the run with the fault patch, which leaves the reset path as it is). The commit of those runs is not recorded.

At every corner the bench counts four absorbed edges, as in the sign-off run of commit 22f9ca8. The divided edge at -19 ns falls in the reset of the zero ahead of it, and the reference edge of that cycle then pairs with the divided edge at +19 ns. The reference edge of the +19 ns cycle is lost because its flop is still set, and both edges of the zero behind it fall in the next reset. The bench leaves those three cycles out of the range and the sign count and prints the count, and the words after them are right again.

The circuit was not changed. A release that does not wait for the delay cell (a nand of stop and its delayed copy in place of the inverter) would shorten the blind time by about the cell's delay, but it also shortens the stop pulse that the comparators evaluate in and the start pulse that must outlast the sampling of the line, and has not been tried. In the loop a divided edge within 1.3 to 2.3 ns of the next reference edge occurs only while acquiring, where a lost edge acts as a cycle slip of the detector.
