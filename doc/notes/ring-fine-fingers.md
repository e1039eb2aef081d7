# Ring: fine array built from one finger size

The ring described here was run on a copy and is not in analog/ring.sp yet. It meets every vco row at tt, misses fine_monotonic at ff, needs the vco bench's windows to follow its slower middle bands at ss, and took 36.6 and 51 CPU minutes of vco bench at tt and ff against 16.3 and 20.5 before (runs not recorded), so it waits for a fix of the fractional bits and a loop run at every corner.

The four binary bits used the whole unit device over 1/16 to 1/2 of the tap window. Their worth against a thermometer unit then rested on the shape of the varactor's C-V curve, which moves with the corner, and the carries stepped down at tt and ff (by 200 to 300 kHz at 800 MHz at ff). A unit is now four 0.7/0.3 nfet_01v8 fingers on each output. Bit 3 is two fingers and bit 2 one finger, both over the whole window like the units, so they track the units at every corner. Only bits 1 and 0, one finger each over half and a quarter of the window (vf0 to vf8 and vf0 to vf4), depend on the curve. vf1 and vf2 are no longer used by the ring.

Every finger is its own instance. The kit scales a corner's threshold shift with the instance width (the delvto term of sky130_fd_pr__nfet_01v8), so a 2.8 µm unit, or a multi-finger device, would not track a 0.7 µm finger at ss and ff. The array now has 130 varactor instances a stage instead of 38, and the vco bench's fine sweeps take longer.

The curve is steeper over the lower part of the window, so the two fractional fingers read strong. From the steps at codes 1, 2 and 4 in the 800 MHz band, bit 0 is worth 0.26 of a finger at tt and 0.30 at ff (0.25 nominal), and bit 1 is worth 0.55 and 0.59 (0.5 nominal). Every carry then falls short by the excess of the two, most at ff.

| run | corner | band | fine range | largest step | least step | carries, local LSB |
|---|---|---|---|---|---|---|
| attempt 1 (note "Ring: band capacitors left on the node when off") | tt | 19 | 6.94 % | 274.8 kHz | 134.1 kHz | 0.62 to 1.20 |
| attempt 1 | ff | 31 | 6.69 % | 303.8 kHz | 78.1 kHz | 0.35 to 1.35 |
| attempt 3 | tt | 17 | 6.77 % | 285.0 kHz | 124.0 kHz | monotonic |
| attempt 3 | tt | 51 | 4.29 % | 86.8 kHz | 27.1 kHz | monotonic |
| attempt 3 | ss (6 ns windows) | 6 | 6.41 % | 298.1 kHz | 93.8 kHz | 0.91 to 1.43 |
| attempt 3 | ss (6 ns windows) | 39 | 4.05 % | 96.7 kHz | 33.9 kHz | 0.77 to 1.45 |
| attempt 3 | ff | 29 | 6.57 % | 310.4 kHz | 46.6 kHz | 0.22 to 1.35 |
| attempt 3 | ff | 63 | 4.28 % | 101.8 kHz | -5.8 kHz | -0.09 to 1.31 |

A carry is the step into an even code, read against the mean step of the 16 codes around it. Every figure is from the vco bench on the schematic with wire estimates. Attempt 3 at tt ran on a copy of commit 956eec2, and the commits of the other runs are not recorded.

Still open: at ff the code is not monotonic. In the 400 MHz band (band 63) the thermometer carry into code 192 steps down 5.8 kHz, and in the 800 MHz band the carries fall to 0.22 LSB. The fractional fingers must lose about a tenth of their worth at ff, for example by placing bits 1 and 0 on the middle of the window, where the curve's slope matches its average. That needs ladder taps that the ring's ports do not carry.
