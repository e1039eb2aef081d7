# Buffers: one bias line and a larger input pair

Each buffer amplifier built its own 16 µA reference, and the first cut's 12/0.3 input pair gave 1.31° sigma and 3.29° worst phase spacing in 30 tt mismatch samples (design review, FL4). The nine amplifiers (six phase buffers, the divider buffer and its two dummies) now share one reference, buffer_bias, on the line nbias. The input pair and its load resistors are four times the first cut's area (24/0.6 and 1.41/10), at the same width over length, current and resistance. The input tail is 20/1 where it was 10/1, so its saturation voltage leaves headroom under the pair at ss.

At ss, with the ring at band 0 and fine code 255 held at its operating point, the input tail has 0.478 V across it against a saturation voltage of 0.239 V, 239 mV of headroom against 55 mV before (hand op deck on the vco bench's ss header with its ngspice settings, 2026-12-24). At tt the reference is 167 µA and the two tails carry 136 and 193 µA, 15 % under the first cut's 160 and 224 µA, so the reference resistor should come down by as much.

## Design failures on the way

All figures below are from short transients by hand (30 or 40 ns, uic, 20 ps largest step) of the ring with its bias, the six phase buffers, the divider buffer and both dummies, on the headers that signoff writes for the vco bench but without its hsa compatibility mode, which moves a ring frequency by up to about 1 % (2026-12-24). A top band is the ring at band 0 and fine code 255.

- The first shared reference kept the first cut's 16 µA and a 0.2 pF capacitor. The line carries about 3.7 pF of tail gates, so it charged for well over 30 ns, and no phase buffer or divider buffer toggled in the transient. The reference now runs near 195 µA into a 24/1 diode, and the tails take 0.83 and 1.17 of it.
- Four times the area in the second stage as well (12/0.6 pair, 16/0.3 mirror) left the phase output swinging only down to 0.62 V at 923 MHz at ss. The second stage keeps the first cut's sizes, since its offset is divided by the first stage's gain.
- The larger input pair loads each ring node with the gates of three amplifiers at four times the capacitance. At tt the top band fell from 1292 MHz with the first cut's pair to 914 MHz with four times the area, with a fixed capacitor of 42 µm² on each ring node, and from 1216 to 1075 MHz with twice the area and a fixed capacitor of 52.5 µm². The fixed capacitor was removed, which gives 1127 MHz at tt, 917 MHz at ss and 1370 MHz at ff with four times the area, and the slowest band at ff is 370 MHz.

`tclsh benches/buffer_check.tcl` at tt, by hand on the vco bench's netlist of the same circuits (2026-12-24), gives the phase buffers 423 ps of rising and 400 ps of falling delay at 800 MHz, a duty cycle of 48.1 to 48.3 %, and about 69 fF of input capacitance on each pin.
