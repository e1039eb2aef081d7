# Logic: paths closed at 50 MHz

With the TDC word registered for every reader (design note "Logic: the detector word registered for every reader"), the stock flow's synthesis of the logic, timed without wires at ss_100C_1v60 with the SDC's 5 % derate, still had a worst ref_clk slack of -20.14 ns (13,001 cells, 120,521 µm²). The worst paths ran from the registered word through the filter's multiplies and adds to the fine code and its thermometer units, through calibration's pitch arithmetic into its nominal pitches, and through the serial divider. Each figure below is from the flow's synthesis (`make synth` of flow/config.mk) and OpenSTA on its netlist, in scratch runs.

| change | worst ref_clk slack at ss |
|---|---|
| word registered for every reader, gains registered | -20.14 ns |
| radix-4 divider steps, calibration's products taken beforehand and its pitch written a cycle after the step | -12.19 ns |
| filter sums in carry-save form with one carry chain each, and its own copy of the error | -5.96 ns |
| track control's hop correction in carry-save form, registered acquire and track flags | -1.70 ns to +1.38 ns |
| blends α·2^7 + ρ registered in loop_gain, thermometer units decoded from each candidate sum | +2.84 ns |

The filter still updates the fine code on the edge after the registered word, so the loop keeps three cycles of delay. The serial dividers still take four quotient bits a cycle, as two radix-4 steps that compare against one, two and three times the divisor at once. A step's pitch reading is registered on the step's last cycle and written to the nominal pitch a cycle later, before any reader uses it. Each restructured block was checked against the plain arithmetic it replaces (random and exhaustive comparisons in scratch benches) and by logic bench logs identical to those of the plain logic on all three tables.

Two later changes of the behaviour cost slack. A half of the normalisation first ended on a product of its move and its cycle count, which put a multiply on the word's path into the offset (-1.15 ns); the product was replaced by a threshold per cycle count, the same comparison as a table. The saturated slew in acquire added a third blend (2α·2^7 + 8ρ). The final logic, with the detector's signed error taken into tdc_capture, gave +2.11 ns at ss on ref_clk and +1.21 ns on div_clk's cycle counter, with 16,407 cells and 164,735 µm².

## Cost

The logic grew by about a quarter in cells and a third in area against the plain arithmetic. The carry-save functions are slow in Icarus: the logic bench on the tt table took 258 CPU seconds against 108 for the same cases on the plain logic, side by side on the same machine, so the whole bench takes about 2.4 times as long. The bench mutants therefore run on the tt table alone, the only one whose verdict they read.
