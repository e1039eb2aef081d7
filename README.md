# euclase-clock

euclase-clock is the receive clock generator of a four-lane SerDes on SKY130. It is an all-digital integer-N PLL that multiplies a 50 MHz reference by N = 8 to 16 and delivers 400 to 800 MHz in six phases, 60 degrees apart, to the lanes' phase interpolators. The oscillator is a three-stage differential ring with a 64-band bank of switched drain-load segments and binary-weighted MIM capacitors, tuned finely by a segmented varactor array. A time-to-digital converter measures the phase error every reference cycle, and a proportional-integral filter in the logic sets the fine code. Every analog block is a hand-written SPICE subcircuit on the kit's devices, the logic is SystemVerilog, and the closed loop runs on transistors in ngspice with the logic co-simulated through d_cosim.

```
 ref_in ─► ref_buffer ─ ref_clk ─┬───────────────────────────► logic (ref_clk domain)
                                 ▼                              TDC capture, mid-rise decode,
                     div_clk ─► pfd ─► tdc ─ sign, q[23:0] ───► PI filter, lock detector,
                        ▲              (24 taps, sense-amp        sequencer, registers
                        │               flip-flops)                │
                     divider ◄─ N, div_start ◄─────────────────────┤
                  (TSPC 2/3 chain, ÷8..16)                         │ band[5:0], fine[7:0]
                        ▲                                          ▼
                    div_buffer ◄── s1 ── ring (3 stages, band bank, fine array) ◄── var_bias
                                           │ s1p..s3n
                                           ▼
                                   6 × phase_buffer ─► phase[0..5] ─► lanes
```

## Results

Figures at the typical corner (tt, 1.8 V, 27 °C) unless a corner is named. Each comes from the schematic with junction areas and estimated wire loads; nothing is extracted yet, and the loop model does not exist yet. A row that is not met stands in signoff/pending.

| figure | value | limit | run |
|---|---|---|---|
| closed loop on transistors locks (lock_typical) | @LOCKED@ | 1 | loop bench at tt, schematic |
| lock asserted after the 200 ps start | @LOCK_CYCLE@ reference cycles | | loop bench at tt, schematic |
| period deviation, last 20 of 40 cycles | @PERIOD_PP@ ps (noiseless run, not random jitter) | 30 ps | loop bench at tt, schematic |
| supply power at 800 MHz, phases loaded | @POWER@ mW (logic not included) | 32 mW | loop bench at tt, schematic |
| loop bench CPU time | @LOOP_MINUTES@ min | | loop bench at tt |
| band table bottom and top | 305.7 to 1425 MHz (plan 280 to 1300) | below 400, above 800 | vco bench at tt, schematic |
| least band overlap, 400 to 800 MHz | -101 % (gaps) | 25 % | vco bench at tt, schematic |
| largest fine step | 340.6 kHz | 500 kHz | vco bench at tt, schematic |
| fine code monotonic | no (400 MHz band) | yes | vco bench at tt, schematic |
| TDC step and range | 27.3 ps, ±650 ps | range 280 ps | tdc bench at tt, schematic |
| TDC wrong signs over ±1 ns | 0 | 0 | tdc bench at tt, schematic |
| divider miscounts, N = 8 to 16 at 1431 MHz from the ring | 0 | 0 | div bench at tt, schematic |

Model rows (bandwidth, peaking, lock time, jitter, model agreement), the phase spacing, the logic bench and the flow are not built yet, and stand in signoff/pending.

## Use

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at tt (fits the ring and detector, then 40 reference cycles from a 200 ps phase error) |
| `make test` | what CI runs: builds the logic, runs the unit tests of the measurement code and the logic, then `signoff run signoff/euclase.toml` whole, and prints signoff/pending |

Both install the Debian packages they use. `make vco`, `make tdc` and `make div` run one block bench at tt, `make loop-steps` runs the closed loop with blocks moved to transistors one at a time (behavioural, detector, divider, ring), and `make plots` redraws the plots in doc/plots from the latest runs.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with ngspice's ivlng shim), Yosys with read_slang, tclsh 8.6 with tcllib, the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`. `signoff` judges the project. Its verdict is the last line of `signoff run`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: ring (with delay_stage), var_bias, buffer_amplifier, phase_buffer, div_buffer, divider, pfd, tdc, ref_buffer, and the top euclase_pll |
| rtl/ | the logic: TDC capture, loop gain, PI filter, lock detector, sequencer, register block |
| benches/ | Tcl benches (vco, tdc, div, loop), their libraries in benches/lib, the d_cosim harnesses in benches/cosim, and the behavioural blocks of the loop steps in benches/behav |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code (tcltest) and of the logic (Icarus), and their inputs in tests/cases |
| doc/ | the design review table, design notes in doc/notes, plots in doc/plots |
