# Detector and time-to-digital converter

## Design

The reference and the divided clock each pass through a ref_buffer, two CMOS inverters that square the pad edge. The detector is a tri-state pair of kit dfrtp_1 flops with D tied high. Their outputs are tapered through three inverters, and a transistor-level nand and nor of the inverted outputs give start (the earlier edge) and stop (the later edge). Stop, delayed through a clkdlybuf4s50_1 and inverted, resets both flops. A cross-coupled pair of nand2_1 cells grants the earlier of the two flop outputs, and sign is that grant buffered. It is 1 when the reference edge came first.

Start launches two matched 24-tap inverter lines in antiphase. Stop, buffered like the launch, clocks 24 StrongARM comparators. Comparator k compares tap k of one line with tap k of the other and drives an SR latch, so q[k] is 1 when the edge had passed tap k at the stop edge. Beyond the last tap every q reads 1. A dfxtp_1 clocked through a clkdlybuf4s25_1 after the comparators takes sign, which gives the arbiter time to settle for the smallest errors. The comparators precharge when stop falls, and the latches hold the result until the next stop edge.

The step is one loaded inverter (nfet 2 um, pfet 5 um at minimum length) driving the next stage, one comparator gate and 1 fF of tap wire. The launch buffers are copies of the clock buffer with a copy of its load, so start and stop reach the lines and the comparators through matched paths.

## Ports

| port | direction | meaning |
|---|---|---|
| ref_buffer in, out | in, out | pad input, squared output (non-inverting) |
| pfd ref, div | in | rising edges are compared |
| pfd start, stop | out | rise with the earlier and the later edge, fall together when the reset clears the flops |
| pfd sign | out | 1 when ref came first, valid from the arbiter decision until the reset |
| tdc q0 .. q23 | out | thermometer code, count of ones = \|error\| / step |
| tdc sign_out | out | sign held with the code |

## Timing

Codes and sign_out are valid from the settling time below until the next stop edge, and the logic captures them on the falling edge of ref_clk, 10 ns after the reference edge. The code is one at zero error, because start and stop bend apart when up and down rise together, and follows the error from the second code on. A sign is not judged below 2 ps of error, where the arbiter may resolve either way.

## Results

Schematic with wire estimates, benches/tdc.tcl, one transient of 111 reference cycles at 50 MHz sweeping the error from -1 ns to +1 ns.

| figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 27.17 | 35.77 | 21.25 |
| range_ps | 650 | 850 | 500 |
| sign_errors (109 samples) | 0 | 0 | 0 |
| settle_ps, worst | 1389 | 1852 | 1092 |
| tdc_power_mw, detector and converter | 0.409 | 0.381 | 0.442 |

The line is launched by a copy of a tap comparator, so the launch follows the comparators' decision delay at every corner, and twelve line stages in the stop path balance the fixed part of that copy. The first comparator decisions arrive about 0.6 ns after stop at the converter input. The worst settling comes from the comparator whose tap crossed at the stop edge, which in a noiseless simulation resolves slowly and can still move when the comparators precharge. Either value of that bit is within one code. The codes sit half a step to one step above |error| / step, least margin at the fast corner, and the code at zero error is still one at every corner.
