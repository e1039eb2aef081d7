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
                        ▲                  │ s1p..s3n                          (resistor-referenced
                        │ nbias            ▼                                    varactor taps)
                   buffer_bias ──► 6 × phase_buffer ─► phase[0..5] ─► lanes
```

## Results

Every analog figure comes from the schematic with junction areas and estimated wire loads, and the logic figures from Icarus runs of the logic against the logic bench's event-driven plant. Nothing is extracted yet, and the loop model does not exist yet. Each figure names the bench that made it in the `signoff run` of commit 0ff4dff (the `make test` run on a clean clone with an empty HOME, on an eight-core machine, ending SIGNOFF OPEN with 19 of 31 spec items passed), at the corner given (tt 1.8 V 27 °C, ss 1.71 V 125 °C, ff 1.89 V -40 °C). A row that is not met stands in signoff/pending.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| closed loop on transistors locks | yes | yes | yes | 1 | loop |
| lock asserted, cycles after the 200 ps start | 21 | 20.95 | 21.98 | | loop |
| worst phase error, last 10 of 40 cycles | 5.56 ps | 9.22 ps | 4.75 ps | 1.5 TDC steps | loop |
| period deviation, last 20 of 40 cycles (noiseless run, not random jitter) | 0.47 ps | 0.35 ps | 0.45 ps | 30 ps | loop |
| supply power at 800 MHz, phases loaded, logic not included | 20.2 mW | 16.7 mW | 24.6 mW | 32 mW at tt | loop |
| lowest and highest band | 290.4 to 1120 MHz | 226.7 to 917.7 MHz | 371.6 to 1366 MHz | below 400, above 800 MHz | vco |
| least overlap of adjacent bands, 400 to 800 MHz | 47.73 % | 45.13 % | 47.92 % | 25 % | vco |
| largest fine step | 319.9 kHz | 375.6 kHz | 266.5 kHz | 500 kHz | vco |
| fine code monotonic | yes | yes | yes | yes | vco |
| varactor taps vf0 and vf16 | 0.534, 0.789 V | 0.576, 0.844 V | 0.529, 0.786 V | | vco |
| TDC step, and range over which the decoded error stays within one step | 27.6 ps, ±671 ps | 35.9 ps, ±862 ps | 20.7 ps, ±491 ps | range 280 ps | tdc |
| TDC wrong signs, errors of 2 ps to 19 ns in both signs | 0 of 55 | 0 of 55 | 0 of 55 | 0 | tdc |
| TDC sign flop margin before the detector's reset | 636.1 ps | 846.8 ps | 486.3 ps | 150 ps | tdc |
| TDC edges lost, and words stale, away from the far errors | 0, 0 | 0, 0 | 0, 0 | 0 (own rows) | tdc |
| TDC fresh sign words | 55 | 55 | 55 | 54 (own row) | tdc |
| divider miscounts, nine restarts through N = 8 to 16, fed by the ring's top band | 0 | 0 | 0 | 0 | div |
| failed checks of the logic bench, of 220 over the tt and ss plant tables (no corner) | 0 | | | 0, and 220 checks (own row) | logic |
| lock from reset at 800 and 400 MHz in the logic bench's plant, reference cycles | 950, 938 | 1019, 989 | | 1250 (25 µs) | logic |
| outputs unknown after reset in the Icarus reset test (no corner) | 0 | | | 0 | logic |

The ring is the final one: keepers on the off capacitors' bottom plates, four-finger fine units as one kit instance each, bits 1 and 0 on the middle taps of var_bias, which is referenced to kit resistors (design notes "Ring: band capacitors left on the node when off", "Ring: fine array built from one finger size", "Ring: varactor fingers as one instance with m", "Varactor bias: a resistor-referenced current into the ladder"). The phase and divider buffers share one bias (design note "Buffers: one bias line and a larger input pair"), and the detector's sense-amp flops are the lean ones (design note "Cross-coupled holding latch held stalled comparators"). The loop fit reads the preset after the off capacitors' keeper nodes have settled; read earlier, it left the ss loop 45 ps late (design note "Loop bench: ring fit read before the varactor bias settles").

The plan aimed the band table at 280 MHz to 1.3 GHz at tt (finding DR6); the schematic spans 290 MHz to 1.12 GHz, and the top band at ss, 917.7 MHz, keeps less than DR6's margin for extraction (design review AN3). The oscillator bench reads each code after the varactor rails have settled from the previous change (design note "Oscillator bench: readings taken during the varactor rails' recovery"). The detector is blind for 1.3 to 2.3 ns after a pair of edges, so the errors of ±19 ns lose four edges, which the tdc bench counts and leaves out (design note "Edges absorbed after the far errors"). Rows of the project's own configuration require that no edge is lost and no word is stale away from those far errors, and that at least 54 sign words are fresh.

The logic bench's plant tables are typed in from the vco and tdc benches of the sign-off run of commit 22f9ca8 by tools/plant_tables.tcl, so they describe the first-cut ring, not the final one. Lock from reset there includes a pitch state of about 300 cycles, which reads each band pair eight times (design note "Pitch read to a TDC step, and the clamped step's dependence on K").

CPU minutes of each bench (user and system time of its simulator runs, printed as cpu_seconds) in the same run, against the shares of the plan. The whole CI run took 113.6 minutes of wall time and 403 CPU minutes, of which the fault runs (the tdc bench at three corners and the logic bench) took 204 s of wall time.

| bench | tt | ss | ff | sum | share |
|---|---|---|---|---|---|
| loop | 92.9 | 92.3 | 109.0 | 294.2 | 75 |
| vco | 25.1 | 19.9 | 29.7 | 74.7 | 24 |
| tdc | 2.7 | 2.9 | 2.5 | 8.1 | 12 |
| div | 3.8 | 3.4 | 6.2 | 13.3 | 6 |
| logic | 0.3 | | | 0.3 | 2 |
| all | | | | 390.6 | 119 |

Of the loop bench's minutes, the 40-cycle closed-loop transient took 75.2, 72.0 and 89.9 at tt, ss and ff, and the ring and detector fits the rest. The final ring's keeper resistors and the longer fit readings (design note "Loop bench: ring fit read before the varactor bias settles") cost more than the lean flops and the trimmed run saved (design note "Loop bench: cost of a time point"), so the loop bench takes more CPU time than in the run of commit ed1761b (78.2, 75.0 and 93.2 minutes), and the vco bench too (17.0, 13.5 and 19.9). The loop bench runs at the 6.25 ps step of its reference: larger steps, trtol 7 with 12.5 or 25 ps steps, and one 12.5 ps step at ngspice's own trtol each failed to match the reference run (design notes "Loop bench run time" and "Loop bench: cost of a time point"). Its first nine reference edges come 5 ns apart, checked against the reference run with 20 ns spacing (`make loop-reference CORNER=...`), which matched the trimmed run at tt on the circuits of commit 932e9fb (lock at cycle 37 in both before the fit was corrected, period deviations 0.466 and 0.467 ps). The loop bench is well over the 25 CPU minutes a corner of its share and the 30 minutes beyond which the specification's two-run form applies, and the whole run over its 120 and the 180 of the plan, so the budget and the two-run form stand in signoff/pending (ci_bench_budget, loop_two_run_form), and a whole sign-off run needs an eight-core machine.

With the analog blocks moved to transistors one at a time (`make loop-steps`, run at tt on commit e25033d), the behavioural loop locked at cycle 21.94, the loop with the detector on transistors at 20.94, with detector and divider at 20.96, and with the ring as well at 22, with worst errors of 21.4, 25.8, 8.2 and 8.2 ps over the last ten cycles. The last step is the loop bench's own deck.

The two plots below were drawn by `make plots` from the sign-off run of commit 22f9ca8 at tt.

Model rows (bandwidth, peaking, lock time, jitter, model agreement), the phase spacing and the flow are not in the design yet, and stand in signoff/pending.

![band table](doc/plots/band_table_tt.png)

![lock transient](doc/plots/lock_transient_tt.png)

## Use

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at tt (fits the ring and detector, then 40 reference cycles from a 200 ps phase error) |
| `make test` | what CI runs: builds the logic, runs the unit tests of the measurement code and the logic, then `signoff run signoff/euclase.toml` whole, and prints signoff/pending |
| `make vco`, `make tdc`, `make div` | one block bench at tt |
| `make vco-table` | reads the whole band table at both fine ends at every corner |
| `make tdc-full CORNER=ss` | runs the detector's full 10 ps staircase at one corner |
| `make loop-reference CORNER=ss` | runs the closed loop with the early reference edges 20 ns apart, the setting against which the loop bench's own was chosen |
| `make loop-steps` | runs the closed loop with blocks moved to transistors one at a time (behavioural, detector, divider, ring) |
| `make mutants`, `make planted` | run the logic's unit tests against copies with each of the nine logic mutants of tests/rtl/mutants applied, the logic bench with each of tests/rtl/bench_mutants (which must make the case the patch names miss), and the unit tests with the planted failing case of tests/planted, and fail unless each is caught (`make test` runs both within the unit tests) |
| `make logic-against REV=72bbe19` | runs the current logic bench on the logic of another commit and lists each case's verdict beside the current logic's |
| `make plots` | redraws the plots in doc/plots from the latest runs |
| `tclsh benches/buffer_check.tcl` | a design bench of the phase and divider buffers driven by an ideal three-phase sine set, run by hand with the same SIGNOFF_* variables as a sign-off command bench |

Every make target in the table except `make mutants`, `make planted` and `make logic-against` installs the Debian packages it uses. Clone into a path without capitals, because ngspice lowercases the deck and with it the path of the logic that d_cosim loads. CI reads fewer points than `make vco-table` and `make tdc-full`. The whole band table was last read in the sign-off run of commit bea801c, before the changes of the design note "Oscillator bench: second cut, and the waits that hold the rest", and the detector's full staircase at tt on 2026-12-22 (design note "Detector bench: fewer readings and a looser step").

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with ngspice's ivlng shim), Yosys with read_slang, tclsh 8.6, the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`. `signoff` judges the project. Its verdict is the last line of `signoff run`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: ring (with delay_stage), var_bias, buffer_bias, buffer_amplifier, phase_buffer, div_buffer, divider, pfd, tdc, ref_buffer, and the top euclase_pll |
| rtl/ | the logic: TDC capture, loop gain, PI filter, lock detector, clock monitor, divided-clock counter, sequencer, register block |
| benches/ | Tcl benches (vco, tdc, div, loop, logic), their libraries in benches/lib, the d_cosim harnesses in benches/cosim, the logic bench and reset test in benches/logic, and the behavioural blocks of the loop steps in benches/behav |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code (tcltest) and of the logic (Icarus), and their inputs in tests/cases |
| doc/ | the design review table, design notes in doc/notes, plots in doc/plots |
