# Settling run: the behavioural oscillator and divider

The settling run replaces the ring and the divider by one Verilog-A module, settling_oscillator in model/oscillator.va. It reads the band and fine codes from the logic's outputs, computes the ring frequency from the fit, and drives div_clk as a clock with real edges, so the transistor PFD and TDC see ordinary inputs. `make build` compiles it with OpenVAF to build/model/oscillator.osdi, and ngspice loads that file with an `osdi` line in a .spiceinit read before the circuit (SPICE_USERINIT_DIR names its folder).

## Frequency

The inputs are read as voltages against ground and scaled by vdd, so the 50 ps transitions of the logic's DAC bridges give a continuous code:

    code = (16 * sum(ft0 .. ft14) + fb0 + 2 fb1 + 4 fb2 + 8 fb3) / vdd
    band = (band0 + 2 band1 + 4 band2 + 8 band3 + 16 band4 + 32 band5) / vdd
    f = (f_fit + slope * (code - code_fit) + bend * (code - code_fit)^2) * band_ratio^(band_fit - band)

A band one lower therefore runs band_ratio times faster, and bend models the varactor's curvature near the preset.

## State

The one state is the delay x of the divided edges against the ideal edges t_first + k / f_ref:

    dx/dt = gate(t) * (1 - f / (ratio * f_ref)),    x(0) = error0

A ring faster than ratio times the reference makes x fall, so the divided edges come earlier. The absolute phase is not used, because ngspice resolves a node value only to reltol of its size, and a phase of thousands of radians would be known to about 0.5 rad. The delay stays within a few nanoseconds and is resolved to well under a femtosecond.

The delay is held on the internal node drift (`<instance>#drift` in ngspice) in nanoseconds, as the change since the start, so x = error0 + 1e-9 V(drift). The node starts at zero with uic and from an operating point alike. A 1e12 Ω leak on a 1 nF integrator (1000 s time constant) gives it a DC path. The gate is forced closed at time zero, because the transient's operating point is evaluated at $abstime 0 without being flagged as a static analysis, and an open gate there would drive the leak to about 1e9 ns.

## Divided clock

    u = f_ref * (t - t_first - x)
    div_clk = vdd * gate(t) * (1 + tanh(A * (sin(2 pi u + asin(c)) - c))) / 2
    c = cos(pi * duty),    A = ln 9 / (edge * 2 pi f_ref * sin(pi * duty))

The sine exceeds c for the fraction duty of each cycle, and the rising edges sit where u is an integer, that is at t_first + k / f_ref + x. Near an edge the argument of tanh changes at A * 2 pi f_ref * sin(pi * duty) per second, and tanh passes from 10 % to 90 % over 2 atanh(0.8) = ln 9, which sets A so that the 10-90 % time equals edge.

The gate is (1 + tanh((t - t_start) / 10 ps)) / 2. It holds div_clk low and the state still before t_start, which defaults to half a reference period before t_first. With a duty below one half, the default t_start falls in the low phase, so the gate opens without a partial pulse.

The model bounds the time step with $bound_step: a tenth of edge within two edge times of each transition, a fifth of the gate width around t_start, and half the time to the next transition elsewhere. The edges are therefore resolved whatever the rest of the deck does.

## Ports and parameters

| port | direction | meaning |
|---|---|---|
| band0 .. band5 | input | band code, binary |
| ft0 .. ft14 | input | fine code, thermometer part (16 each) |
| fb0 .. fb3 | input | fine code, binary part |
| div_clk | output | divided clock |

| parameter | default | unit | meaning |
|---|---|---|---|
| vdd | 1.8 | V | logic high of the inputs and of div_clk |
| f_ref | 50e6 | Hz | reference frequency |
| ratio | 16 | | division ratio N |
| band_fit | 14 | | band code of the fit (integer, 0 to 63) |
| band_ratio | 1.02 | | frequency ratio of adjacent bands |
| code_fit | 128 | | fine code of the fit |
| f_fit | 800e6 | Hz | ring frequency at band_fit and code_fit |
| slope | 2e5 | Hz | frequency a fine code at code_fit |
| bend | 0 | Hz | curvature a fine code squared |
| t_first | 100e-9 | s | first divided rising edge at zero delay |
| t_start | t_first - 0.5 / f_ref | s | gate opening |
| error0 | 0 | s | initial delay (positive is late) |
| edge | 100e-12 | s | 10-90 % rise and fall time |
| duty | 0.25 | | high fraction of div_clk |

The instance and model lines of the test are (initial-delay case):

    Nosc band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 div_clk settling
    .model settling settling_oscillator error0=200p

## Tool notes

Note that edge is a keyword in Verilog-AMS, so the source declares the parameter as EDGE. ngspice matches model parameter names without regard to case, and the netlist sets it as edge. An escaped identifier (`\edge `) compiles but OpenVAF exports it with its last character dropped (edg).

ngspice rejects a value that is not a number and a value outside a parameter's declared range, but only warns about a parameter name it does not know. A bench that runs this model must treat the warning "unrecognized parameter" as a failure.

The model uses no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles to wrong results.

## Test results

tests/oscillator.test compiles the model into a scratch folder, writes its own .spiceinit, and runs one ngspice deck per case with the codes held by DC sources. Edge times are the rising crossings of div_clk at vdd / 2, compared with the edges of a constant rate r from t_start, t_k = (t_first + k / f_ref + error0 - r t_start) / (1 - r).

Run: tclsh tests/oscillator.test on 2026-12-24, uncommitted. The 14 ngspice runs and the compile took 1.0 s of CPU together.

| case | inputs | limit | worst result |
|---|---|---|---|
| fast-ring-earlier | band 14, code 132 (f = 800.8 MHz), 13 edges | 1 ps, -20 ps a cycle within 0.1 ps | 0.018 ps |
| slow-ring-later | band 14, code 124 (f = 799.2 MHz), 13 edges | 1 ps, +20 ps a cycle within 0.1 ps | 0.006 ps |
| zero-offset | band 14, code 128, operating-point start | 0.5 ps | 0.008 ps |
| initial-delay | error0 = 200 ps, uic | 0.5 ps | 0.007 ps |
| band-lower | band 13, code 128 (f = 816 MHz) | 1 ps | 0.018 ps |
| band-ratio-given | band 13, band_ratio = 1.005 | 1 ps | 0.011 ps |
| bend | code 148, bend = 1000 Hz (f = 804.4 MHz) | 1 ps | 0.006 ps |
| start-gate | t_start = 110 ns, no edge at 100 ns | div_clk below 1 µV before t_start, edges within 1 ps | passed, 0.018 ps |
| edge-shape | edge 100 ps with duty 0.25, edge 300 ps with duty 0.5 | rise time within 20 %, high time within 1 % | 100.9 ps and 301.6 ps, 0.2500 and 0.5000 of a period |
| missing-osdi, garbled-value, out-of-range, misspelled-name | .spiceinit naming no file, f_ref=fifty, duty=1.5, ratoi=16 | run fails with ngspice's own message | all failed as required |

The planted patch tests/planted/oscillator_sign_flipped.patch flips the sign of dx/dt and is caught by fast-ring-earlier. tools/planted.sh accepts a patch of product code when the named case is already in a test file of the patched copy.
