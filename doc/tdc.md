# Detector and time-to-digital converter

## Design

The reference and the divided clock each pass through a ref_buffer, two CMOS inverters that square the pad edge. The detector is a tri-state pair of kit dfrtp_1 flops with D tied high. Their outputs are tapered through three inverters, and a transistor-level nand and nor of the inverted outputs give start (the earlier edge) and stop (the later edge). Stop, delayed through a clkdlybuf4s50_1 and inverted, resets both flops. A cross-coupled pair of nand2_1 cells grants the earlier of the two flop outputs, and sign is that grant buffered. It is 1 when the reference edge came first.

Start launches two matched 24-tap inverter lines in antiphase. Stop, buffered like the launch, clocks 24 StrongARM comparators. Comparator k compares tap k of one line with tap k of the other and drives an SR latch of two nand gates, so q[k] is 1 when the edge had passed tap k at the stop edge. Beyond the last tap every q reads 1. The comparators precharge only their outputs when stop falls, and their internal nodes recharge through the latch pair to a threshold below the supply. The latches hold the result until the next stop edge, and q[k] is the output of the set nand, with no buffer to the logic. A flop is 17 transistors.

Sign is taken by a dfxtp_1 clocked by stop itself through two small inverters, ahead of the skew line and the comparators. The detector's reset clears the arbiter, and with it sign, 0.5 to 0.9 ns after stop, so the flop must take sign well before then. A gate load equal to the clock inverter sits on start to keep start and stop matched.

The step is one loaded inverter (nfet 2 um, pfet 5 um at minimum length) driving the next stage, one comparator gate and 1 fF of tap wire. The launch buffers are copies of the clock buffer with a copy of its load, so start and stop reach the lines and the comparators through matched paths.

## Ports

| port | direction | meaning |
|---|---|---|
| ref_buffer in, out | in, out | pad input, squared output (non-inverting) |
| pfd ref, div | in | rising edges are compared |
| pfd start, stop | out | rise with the earlier and the later edge, fall together when the reset clears the flops |
| pfd sign | out | 1 when ref came first, valid from the arbiter decision until the reset |
| tdc q0 .. q23 | out | thermometer code of taps passed |
| tdc sign_out | out | sign held with the code |

## Decode and timing

The word is decoded as a mid-rise code, e = sign × (taps − ½) × step, with taps = 0 read as 1, and the bench judges that decode. The first code is wide, because the sampling skew places the first tap's threshold about one step above zero, and every later code is one step wide. A sign is not judged below 2 ps of error, where the arbiter can resolve either way.

Codes and sign_out are valid from the settling time below until the next stop edge, and the logic captures them on the falling edge of ref_clk. A divided edge 12 ns late therefore gives a stale word, the previous cycle's, at that capture, while one 8 ns late is still read fresh at every corner. After a pair of edges the detector is blind until its reset is released, 1.3 ns (ff), 1.7 ns (tt) and 2.3 ns (ss) after the later edge, and an edge that arrives in that time is absorbed.

## Testbench

benches/tdc.tcl drives ref and div through 50 Ω and a 500 fF pad into two ref_buffers, with the logic's input and route load on every output. Each error is applied in both signs in consecutive cycles, so the sign flips every cycle, and small and large magnitudes alternate so that a stale word reads far off. The sweep holds 0, ±2, ±5, ±10, ±20, ±35, ±60, ±120, ±200, ±280 and ±360 ps, 13 errors from ±450 to ±920 ps around the end of the range, and ±1.5, ±4, ±8, ±12, ±17 and ±19 ns (T − 1 ns), after two warm-up cycles at 100 ps. Each ±19 ns error stands behind a zero, since it leaves only 1 ns to the next pair. `make tdc-full` runs a 10 ps staircase to ±1 ns with the same far errors and ±8.5 and ±9 ns besides, and has not been run on this sweep.

Each word is read at the simulated fall of ref_clk. The true error is the time from the ref to the div edge at the detector's inputs. The step is fitted against the simulated start-to-stop interval over codes 2 to 23, so a detector gain error is not absorbed into the step. The range on each side is the largest |error| up to which every decoded error lies within one step of the true one, and the smaller side is reported. The measurements are procedures in benches/lib/tdc_measure.tcl and tdc_decode.tcl, with known-answer tests in tests/tdc_measure.test and tests/tdc_decode.test.

| figure | meaning |
|---|---|
| range_ps | smaller side of the range, judged as above (row tdc_range) |
| sign_errors | wrong signs over fresh words at 2 ps and beyond (row tdc_sign) |
| sign_margin_ps | time from the sign flop's clock edge to the first change of its data input that the reset causes, worst over the sweep |
| sign_setup_ps | time from the last change of that input to the clock edge, worst over the judged signs |
| stale_captures | words captured before their stop edge or while an output still moved |
| absorbed_edges | input edges after which the detector flop did not rise before the next input edge |

A cycle with an absorbed edge pairs edges of other cycles, so it is left out of the range and the sign count. A stale word fails the range at its error and is not judged for sign.

## Results

Schematic with wire estimates, benches/tdc.tcl as above, one `signoff sim` run a corner on the working tree of 2026-12-24 (62 reference cycles at 50 MHz). The CPU times were taken on a shared machine and are not comparable with those of the sign-off run.

| figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 27.60 | 35.91 | 20.67 |
| offset_codes, at zero interval | 0.58 | 0.47 | 0.36 |
| range_ps, positive and negative | 671.6, 671.1 | 862.1, 862.3 | 491.3, 491.1 |
| sign_errors (55 samples) | 0 | 0 | 0 |
| sign_margin_ps | 636.1 | 846.8 | 486.3 |
| sign_setup_ps | 128.1 | 115.3 | 74.7 |
| stale_captures | 2 | 2 | 2 |
| absorbed_edges | 4 | 4 | 4 |
| settle_ps, worst | 1404 | 2045 | 902 |
| tdc_power_mw, detector and converter | 0.387 | 0.360 | 0.417 |
| cpu_seconds | 218 | 194 | 234 |

The stale words are those at +12 and +17 ns. The four absorbed edges come from the ±19 ns errors at every corner. The divided edge at -19 ns falls in the reset of the zero ahead of it, its reference edge then pairs with the divided edge at +19 ns, and both edges of the zero behind that fall in the next reset. The setup slack is set by the ±2 ps errors. For 10 ps edges the kit's Liberty gives dfxtp_1 a negative setup time in its ff_n40C_1v95, tt_025C_1v80 and ss_100C_1v60 libraries, so 74.7 ps at ff is ample.

The line is launched by a copy of a tap comparator, so the launch follows the comparators' decision delay at every corner, and twelve line stages in the stop path balance the fixed part of that copy. The worst settling comes from the comparator whose tap crossed at the stop edge, which in a noiseless simulation resolves slowly and can still move when the comparators precharge. Either value of that bit is within one code.
