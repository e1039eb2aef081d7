# Buffers: lighter input pair

The input pair of buffer_amplifier is 17/0.6, down from 24/0.6, at the same tail current and load resistors. Each ring node carries three amplifier inputs, so the pair sets about a third of the node capacitance and the ring's top band. Every other device of the amplifier and the drivers is unchanged, and so is the power.

| Figure | 24/0.6 | 17/0.6 |
| --- | --- | --- |
| input capacitance at 800 MHz, buffer_check stand-in, tt | 68.2 to 69.4 fF | 47.0 to 47.7 fF |
| input capacitance at 800 MHz, 1.23 V common mode and 0.73 V peak to peak, tt | 61.5 fF | 45.7 fF |
| band 0, fine 255, ss | 917.8 MHz | 1058.1 MHz |
| band 63, fine 0, ff | 372.0 MHz | 398.9 MHz |
| band 0, fine 255, ff | 1366.0 MHz | 1566.3 MHz |
| band 0, fine 255, ss, buffer supply 90 mV high | 911.6 MHz | 1052.3 MHz |
| phase buffer delay, rise and fall, 800 MHz, tt | 419 and 392 ps | 403 and 376 ps |
| phase buffer duty cycle, 800 MHz, tt | 47.8 % | 47.8 % |
| six phase buffers and divider buffer, tt | 8.75 and 0.69 mW | 8.75 and 0.69 mW |

The ring frequencies come from scratch copies of the vco bench's ends deck (band 0 at fine 255, then band 63 at fine 0) on the corner headers, with the bench's ngspice settings and the worktree's analog files. The capacitances are the imaginary part of the pin admittance at the fundamental, from `tclsh benches/buffer_check.tcl` by hand and from a scratch deck that drives one phase buffer from ideal sine sources with the other two amplifiers of the node on the same pins. Most of the input capacitance is the gate area, not the Miller share of the overlap. At 16/0.6 the capacitance was 43.3 fF with the second drive and the top band at ss read 1082 MHz, and 16/0.9 gave 65.1 fF.

## Matching

A larger pair did not improve matching. Kit mismatch (MC_MM_SWITCH set to 1, seeds 1 to 20) on one phase buffer in the scratch deck at tt gave the same delay sigma for both pairs. The delay is taken from the input differential zero crossing to the output crossing at half the supply.

| Delay sigma, 20 seeds, tt | 24/0.6 | 17/0.6 |
| --- | --- | --- |
| rising output edge | 5.19 ps | 5.02 ps |
| falling output edge | 4.63 ps | 4.61 ps |
| mean of the two edges | 2.86 ps | 2.62 ps |
| rising edge, buffer_bias removed | 3.14 ps | 3.17 ps |
| falling edge, buffer_bias removed | 5.06 ps | 5.08 ps |

The rows with buffer_bias removed are the sigma of the difference between two phase buffers on the same reference, divided by the square root of two, because the shared reference moves every buffer's delay together and leaves the phase spacing alone. The per-device sensitivities (delay change for a 10 mV gate offset, times the kit's threshold sigma for the device's area) explain the result. The pair contributes 0.25 ps a device at 24/0.6 and 0.30 ps at 17/0.6. The mirror devices m5 and m6 (8/0.15) contribute 1.2 to 2.9 ps, and the first driver inverter (1/0.15 and 5/0.15) 1.3 to 1.7 ps. The first cut's 1.3 degrees of phase sigma therefore came from these devices, and the plan's 1.5 ps of buffer delay sigma is not met by either pair.

## Design failures on the way

Larger mirror devices were tried with the 17/0.6 pair, in the scratch deck above with the ring's waveform at each corner (tt and ss at 800 MHz, ff at 1566 MHz). None was kept, because each moved the resting level of the amplifier output against the first inverter's threshold.

- 16/0.3 (four times the area) gave a duty cycle of 56.6 % at tt and 80.3 % at ff, where the amplifier output swung only from 0.50 to 1.23 V.
- 12/0.3 gave 63.1 % at tt, and 8/0.3 gave 65.2 % at ss and no clean output at tt.
- 16/0.15 (twice the area, so about 0.7 times the mirror's share of the sigma) gave 45.2 % at tt, 44.2 % at ss and 41.2 % at ff, and 35 ps more rising delay at tt.

Bringing the delay sigma under 1.5 ps needs the mirror and the first inverter resized together, with the inverter's threshold moved to the new resting level.
