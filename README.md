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

Every figure comes from the schematic with junction areas and estimated wire loads. Nothing is extracted yet, and the loop model does not exist yet. Each figure names the bench that made it in the `signoff run` of commit bea801c (the `make test` run on a clean clone), at the corner given (tt 1.8 V 27 °C, ss 1.71 V 125 °C, ff 1.89 V -40 °C). A row that is not met stands in signoff/pending.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| closed loop on transistors locks | yes | yes | yes | 1 | loop |
| lock asserted, cycles after the 200 ps start | 26.0 | 25.0 | 26.0 | | loop |
| period deviation, last 20 of 40 cycles (noiseless run, not random jitter) | 0.83 ps | 0.91 ps | 0.51 ps | 30 ps | loop |
| supply power at 800 MHz, phases loaded, logic not included | 21.4 mW | 17.4 mW | 26.0 mW | 32 mW at tt | loop |
| lowest and highest band | 304.2 to 1524 MHz | 232.8 to 1202 MHz | 397.1 to 1912 MHz | below 400, above 800 MHz | vco |
| least overlap of adjacent bands, 400 to 800 MHz | 42.1 % | 37.6 % | 11.1 % | 25 % | vco |
| largest fine step | 288.3 kHz | 489.9 kHz | 316.2 kHz | 500 kHz | vco |
| fine code monotonic | no | yes | no | yes | vco |
| TDC step and linear range | 27.2 ps, ±650 ps | 35.8 ps, ±850 ps | 21.2 ps, ±500 ps | range 280 ps | tdc |
| TDC wrong signs over ±1 ns | 0 | 0 | 0 | 0 | tdc |
| divider miscounts, N = 8 to 16, fed by the ring's top band | 0 | 0 | 0 | 0 | div |

The plan aimed the band table at 280 MHz to 1.3 GHz at tt (finding DR6); the schematic spans 304 MHz to 1.52 GHz. The oscillator bench reads each code after the varactor rails have settled from the previous change (doc/notes/ring-bench-fine-kick.md).

CPU minutes of each block bench (user and system time of its simulator runs, printed as cpu_seconds) in the `make test` run of commit 86fb82c on a clean clone, on an eight-core machine at one job a core. Their figures are in doc/notes/vco-bench-cut.md and doc/notes/tdc-bench-cut.md. They differ from the results table, which comes from the run of commit bea801c, by at most 0.8 points of overlap, 17 kHz of fine step and 0.2 ps of TDC step.

| bench | tt | ss | ff | sum |
|---|---|---|---|---|
| vco | 16.4 | 11.9 | 19.9 | 48.2 |
| tdc | 2.8 | 2.7 | 2.5 | 8.0 |
| div | 4.5 | 4.2 | 6.2 | 14.9 |

In that run the loop bench fitted the ring at a 25 ps step and did not lock at tt or ss, after 76.5 and 72.1 CPU minutes, so the fits are back at 6.25 ps (doc/notes/loop-step.md). The loop figures of the results table come from the run of commit bea801c, where the loop bench took 91, 85 and 103 minutes of wall time at tt, ss and ff with its closed-loop transient at 4135, 3882 and 4976 s. The loop bench is well over the 30 minutes a corner beyond which the specification's two-run form applies, and the benches sum to far more than the budget of 120 CPU minutes, so both stand in signoff/pending (loop_two_run_form, ci_bench_budget) and a whole sign-off run needs an eight-core machine.

With the analog blocks moved to transistors one at a time (`make loop-steps`), the behavioural loop, the loop with the detector on transistors and the loop with detector and divider on transistors each locked at cycle 25. The last step, with the ring as well, is the loop bench itself.

Model rows (bandwidth, peaking, lock time, jitter, model agreement), the phase spacing, the logic bench and the flow are not built yet, and stand in signoff/pending.

![band table](doc/plots/band_table_tt.png)

![lock transient](doc/plots/lock_transient_tt.png)

## Use

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at tt (fits the ring and detector, then 40 reference cycles from a 200 ps phase error) |
| `make test` | what CI runs: builds the logic, runs the unit tests of the measurement code and the logic, then `signoff run signoff/euclase.toml` whole, and prints signoff/pending |

Both install the Debian packages they use. Clone into a path without capitals, because ngspice lowercases the deck and with it the path of the logic that d_cosim loads. `make vco`, `make tdc` and `make div` run one block bench at tt. `make vco-table` reads the whole band table at both fine ends at every corner, and `make tdc-full CORNER=ss` runs the detector's full 10 ps staircase at one corner. CI reads fewer points. The whole band table was last read in the sign-off run of commit bea801c (the oscillator rows of the results table), and the detector's full staircase at tt on 2026-12-22 (doc/notes/tdc-bench-cut.md). `make loop-steps` runs the closed loop with blocks moved to transistors one at a time (behavioural, detector, divider, ring), and `make plots` redraws the plots in doc/plots from the latest runs. benches/buffer_check.tcl is a design bench of the phase and divider buffers driven by an ideal three-phase sine set, run by hand with the same SIGNOFF_* variables as a sign-off command bench.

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
