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

Every analog figure comes from the schematic with junction areas and estimated wire loads, the logic figures from Icarus runs of the logic against the logic bench's event-driven plant, and the flow's from the stock OpenROAD flow's placed and routed logic with its extracted wires. No analog block is extracted yet, and the loop model does not exist yet. Each figure names the bench that made it in the `signoff run` of commit 3bcfa3e (the `make test` run on a clean clone with an empty HOME, on an eight-core machine, ending SIGNOFF OPEN with 29 of 38 spec items passed), at the corner given (tt 1.8 V 27 °C, ss 1.71 V 125 °C, ff 1.89 V -40 °C). A row that is not met stands in signoff/pending.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| closed loop on transistors locks, both runs of the two-run form | yes | yes | yes | 1 | loop |
| settling run: exits from track and rises of lost_lock after the comparison edge | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop |
| settling run: lock asserted, cycles after the 200 ps start, and worst phase error over the last 10 of 40 cycles | 10.98, 15.3 ps | 11.99, 3.74 ps | 12.98, 23.0 ps | 1.5 TDC steps | loop |
| transistor run: divided cycles without exactly 16 edges of phase[0], of 24 | 0 | 0 | 0 | 0 | loop |
| transistor run: fine code after the first and second words against the preset, the sign and proportional correction of the 200 ps start | +10, +8 | +8, +8 | +9, +9 | both up | loop |
| transistor run: lock asserted, cycles before the last 10 of 24 to spare, and worst phase error over those 10, where the phase ramps at the fit's residual | 12.00, 2.00, 25.8 ps | 11.01, 2.99, 15.8 ps | 12.96, 1.04, 18.2 ps | 1.5 TDC steps, and a cycle to spare | loop |
| transistor run: period deviation over its last 20 cycles, a noiseless bound on the loop's deterministic modulation from the 200 ps start (not random jitter) | 2.94 ps | 3.06 ps | 3.18 ps | 30 ps | loop |
| transistor run: supply power at 800 MHz, phases loaded, logic not included | 20.9 mW | 17.1 mW | 25.6 mW | 32 mW at tt | loop |
| lowest and highest band | 297.1 to 1292 MHz | 233.0 to 1063 MHz | 380.7 to 1575 MHz | below 400, above 800 MHz; 1.0 GHz at ss (own row) | vco |
| least and greatest step between adjacent bands, 400 to 800 MHz, fine codes | 74.6, 148.5 | 58.6, 177.2 | 76.1, 142.4 | 40, 191 (own rows) | vco |
| least overlap of adjacent bands, 400 to 800 MHz | 43.69 % | 34.13 % | 45.75 % | 25 % | vco |
| worst summed time error over 40 ns after a band hop with the fine code moved by the pitch | 20.2 ps | 35.99 ps | 11.1 ps | one TDC step: 27.6, 35.9, 20.6 ps (own rows) | vco |
| largest change of one period of phase[0] across a band hop, against the mean period before it | 93.9 ps | 146.1 ps | 64.2 ps | | vco |
| band capacitor bottom plates, least and greatest, band 0 and every hop | 0.131, 1.168 V | 0.255, 1.029 V | 0.122, 1.216 V | within 0.2 V of the rails (own row) | vco |
| largest fine step | 301.4 kHz | 382.5 kHz | 253.7 kHz | 500 kHz | vco |
| fine code monotonic | yes | yes | yes | yes | vco |
| ring power at the 800 MHz code | 8.45 mW | 6.51 mW | 10.7 mW | | vco |
| ring's supply pushing at the 800 MHz code, and the part of it through vk | 87.2, 42.1 MHz/V | 61.8, 83.1 MHz/V | 91.3, 16.7 MHz/V | through vk halved (signoff/pending vk_pushing) | vco (ss and ff: table run) |
| varactor taps vf0 and vf16 | 0.534, 0.789 V | 0.576, 0.844 V | 0.528, 0.787 V | | vco |
| TDC step, and range over which the decoded error stays within one step | 27.6 ps, ±671 ps | 35.9 ps, ±862 ps | 20.7 ps, ±491 ps | range 280 ps | tdc |
| TDC wrong signs, errors of 2 ps to 19 ns in both signs | 0 of 55 | 0 of 55 | 0 of 55 | 0 | tdc |
| TDC sign flop margin before the detector's reset | 636.1 ps | 846.8 ps | 486.3 ps | 150 ps | tdc |
| TDC edges lost, and words stale, away from the far errors | 0, 0 | 0, 0 | 0, 0 | 0 (own rows) | tdc |
| TDC fresh sign words | 55 | 55 | 55 | 54 (own row) | tdc |
| divider miscounts, nine restarts through N = 8 to 16, fed by the ring's top band | 0 | 0 | 0 | 0 | div |
| failed checks of the logic bench, of 521 a plant table typed in from the final ring's band table at the corner | 0 | 0 | 0 | 0, and 1400 checks in all (own row) | logic |
| lock from reset at 800 and 400 MHz in the logic bench's plant, reference cycles | 745, 812 | 806, 837 | 767, 860 | 1250 (25 µs) | logic |
| worst lock from reset over N = 8 to 16 and ring scales 0.98 to 1.02, and longest pitch state, reference cycles | 871, 126 | 913, 138 | 872, 146 | 1000 and 150 (own cases) | logic |
| failed checks of the cases listed as out of reach (not judged, in signoff/pending) | 16 | 17 | 17 | | logic |
| outputs unknown after reset in the Icarus reset test (no corner) | 0 | | | 0 | logic |
| logic placed and routed by the stock flow: route violations, and setup and hold slack at the slow and fast corners with a 5 % derate (no corner of its own) | 0; setup +0.975 ns slow, +3.806 ns fast; hold +0.209 ns slow, +0.105 ns fast | | | 0; 0 ns; 0 ns; 5 % (own rows) | flow |
| logic's cells and area after the flow's synthesis | 16,407 cells, 164,735 µm² | | | | flow |

The hop at ss meets one TDC step in the run of `make vco-table` (35.40 ps) and misses it by 0.09 ps in the sign-off run, whose hop deck differs only in its time step; it stands in signoff/pending. Across bit 5's and bit 4's carries one period of phase[0] moves by up to 94, 146 and 64 ps at tt, ss and ff while the summed error stays within a TDC step (design note "Oscillator bench: the largest period of a hop"); the figure is kept for the datasheet.

The oscillator bench steps each supply by 50 mV at the 800 MHz code at tt, and `make vco-table` does so at every corner and records the figures in doc/tables/supply_pushing.txt (run of commit 84a27c1). The ring moves 87.6, 61.8 and 91.3 MHz/V with its own supply at tt, ss and ff, -35.9, -43.1 and -28.8 MHz/V with the buffers' and 57.0, 57.1 and 51.0 MHz/V with var_bias's, and the delay of phase[0] behind the ring (414.7, 526.0 and 320.1 ps) moves -246.7, -326.3 and -164.8 ps/V with the buffers' supply. The bench also pushes 50 µA into vk, the band plates' level: the ring moves 109.8 MHz/V with vk and vk 0.385 V/V with the supply at tt, so 42.3 MHz/V (48 %) of the ring's pushing comes through vk. A reference for vk that does not follow the supply was built and not kept, because the hops across carries follow vk's level and no form of it met the hop rows at both tt and ss (design note "Ring: a bottom plate level that does not follow the supply, not kept"). The share through vk stands in signoff/pending.

The ring is the one made ready for layout. Each band bit's two capacitors have their bottom plates kept at vk (0.37 of vdda) by res_xhigh_po keepers and joined by one nfet when the bit is set, so a bit switches no charge into the common mode and no plate leaves the rails. The plate switches join at once and release late, and the fine drivers return their control charge to the varactor taps, so a band hop across a carry costs at most one TDC step (design notes "Ring: band capacitors on shared bottom plates", "Ring: phase of a band hop"). The fine units are four-finger kit instances, bits 1 and 0 sit on the middle taps of var_bias, which is referenced to kit resistors (design notes "Ring: fine array built from one finger size", "Ring: varactor fingers as one instance with m", "Varactor bias: a resistor-referenced current into the ladder"). The phase and divider buffers share one bias, and their input pair is 17/0.6, about 47 fF on each ring node where the former pair took 69 fF (design notes "Buffers: one bias line and a larger input pair", "Buffers: lighter input pair"). The detector's sense-amp flops are the lean ones (design note "Cross-coupled holding latch held stalled comparators"). The loop fit reads the preset after var_bias and the plates have settled; read earlier, it left the ss loop 45 ps late (design note "Loop bench: ring fit read before the varactor bias settles").

The top band at ss reaches 1063 MHz, so a drawn stage has about 25 % in frequency to spend before the 800 MHz band is lost (design review AR1). The oscillator bench reads each code after the varactor rails have settled from the previous change (design note "Oscillator bench: readings taken during the varactor rails' recovery"). The detector is blind for 1.3 to 2.3 ns after a pair of edges, so the errors of ±19 ns lose four edges, which the tdc bench counts and leaves out (design note "Edges absorbed after the far errors"). Rows of the project's own configuration require that no edge is lost and no word is stale away from those far errors, and that at least 54 sign words are fresh.

The whole band tables at tt, ss and ff were read by `make vco-table` started at commit 84a27c1 (the same tables as the run of commit cd6ff81, the ring being unchanged) and are recorded in doc/tables. tools/plant_tables.tcl types them, with the TDC step and offset of each corner, into the logic bench's plant tables (tests/cases/plant_tt.txt, plant_ss.txt and plant_ff.txt), in which each band runs linearly between its own fine ends, carries included. The logic bench runs every case on these three tables and sums their checks and failures. Cases that hard-coded the first-cut ring's band use each table's own band nearest 800 MHz, and the preset entry runs each table's own corner with the transistor loop bench's fit. A case that analysis shows cannot pass is listed in the bench with its reason, and its failed checks are counted as listed_failures instead of failures; signoff/pending names each (logic_listed_misses). The ramps run at 1e-6 a cycle, where the mean phase over a leg stays within 0.24, 0.09 and 0.43 TDC steps at tt, ss and ff.

The logic's third review (design review rows LR1 to LR9) changed the sequence as follows. A reference gap holds the sequence in settle and starts it again when the reference returns. Walks are counted per acquisition, auto_restart starts the sequence again after cal_fail, and acquire fails calibration after 511 cycles without a walk. bw 0 to 3 and 13 to 15 are refused. The search and the track window read the divided-cycle count only once it is seen to have stopped. The pitch state takes four steps from a nominal pitch at N, within 140 cycles. The first hop over each band pair holds the loop for six cycles and corrects the pitch from the phase slope, since the final ring's carries differ from their neighbours by up to about twice (design note "Hops over carries on the final ring's tables"). The sequencer is split into band_search, calibration and track_control, and its divisions run on two serial dividers of four quotient bits a cycle (design note "Normalisation with serial dividers").

The logic's fourth review (design review rows LT1, LF1 to LF4, PR1 and PR2) closed it at 50 MHz. The TDC word, captured on ref_clk's falling edge, is registered again on the next rising edge for every reader, so no path has half a cycle and the loop has three cycles of delay. The gains are set for it (g = 0.11 a cycle at bw 8 with ρK = g²/6), and bw 12 to 15 are refused beside 0 to 3. Every fixed window of calibration and track control moved by a cycle with it. A saturated word in acquire doubles ρ again, the normalisation's step grows at lower N and each half ends on the move it will show three cycles on, which keep lock from reset within 1000 cycles. A pair met by a saturated word or a phase jump is taken again without a correction, the loss checks run in track whatever cal_fail says, a loss drops a hop that was not checked yet, and an accepted ndiv write clears lock on its own edge. The filter, the dividers and calibration's and track control's arithmetic were restructured so that every path meets 50 MHz at the slow corner with the 5 % derate, at about a third more area (design notes "Logic: the detector word registered for every reader", "Logic: paths closed at 50 MHz"). The stock OpenROAD flow places and routes the logic for sky130hd in the flow bench and reads its setup and hold slack at the slow and fast corners (design notes "Logic: first run of the stock flow", "Logic: cost of the stock flow").

The loop bench runs the specification's two-run form (design note "Loop bench in two runs"). It fits the 800 MHz preset in one staircase deck (design note "Loop fit: three readings in one deck"). It then runs side by side a settling run of 40 reference cycles, with the oscillator and divider in Verilog-A (model/oscillator.va, built by OpenVAF) and the reference buffer, PFD and TDC on transistors, and a transistor run of the whole deck for 24 cycles. Both start from the fit's band, fine code, fraction and gain with a 200 ps phase error and lock_count written to 4, and the closed loop counts as locked only if both pass their tests. The transistor run holds the preset's codes on the ring from its first point, so it meets its comparison edge at 70 ns, while the settling run, whose oscillator needs no settling, keeps the bench's own schedule and meets it at 115 ns.

The settling run shows the settling. It passes if it holds lock with the error within ±1.5 TDC steps over its last 10 cycles and stays in track, with lost_lock low, from the comparison edge to its end. Its oscillator runs the divided clock from the deck's start, holds it low while div_start is high and restarts it on div_start's fall, as the transistor divider does, so the divided clock's reset synchroniser is released long before the first counted edge (design note "Settling run: a lost divided clock in track").

The transistor run shows what 24 cycles of the whole deck can show: exactly 16 edges of phase[0] in every divided cycle, the fine code moved the right way on the first two words, and the proportional correction of the 200 ps start. The integral path moves the integrator by less than a tenth of a code in 24 cycles, so after the correction its last cycles ramp at the fit's residual. Its lock output and its error over the last 10 cycles are judged too, but a held lock says little there, because no loss condition fires within 24 cycles short of saturation or a rail. With three cycles of loop delay lock rises near cycle 12, so the run takes 24 cycles in place of 20 and fails unless lock rises at least a cycle before its last 10 (design review PR1). The mean period over its last 10 cycles is printed and decides nothing, since the count and error checks already bound it within about 0.05 %. Its period deviation, the peak-to-peak period of phase[0] over the last 20 cycles, is a noiseless bound on the loop's deterministic modulation from the 200 ps start, not random jitter, which the noise budget will give.

The transistor run's start was cut from 115 ns to 70 ns (design note "Loop bench: transistor run with the preset's codes held from its start"). The harness drives the preset's band and fine code on the ring's lines from time zero until the logic's own outputs equal them, and the logic stays in reset for 20 ns and then takes its register writes on edges 2.5 ns apart, so the ring settles while the logic is written. The run fails unless the logic takes the codes over before div_start falls, the ring runs at the preset's codes before the comparison edge, and phase0's frequency over the 8 ns before that edge differs from the 8 ns before those by less than moves the phase a tenth of a TDC step in a reference period. Against the sign-off run of commit e66c1f5, `signoff sim` runs at tt, ss and ff gave the same codes and integrator at the comparison edge, lock cycles within 0.04 cycles, period deviations within 0.02 ps and 8.6 to 8.7 % fewer time points. The loop job then took 38.5, 37.2 and 42.9 CPU minutes at tt, ss and ff in the sign-off run, against 40.9, 40.3 and 47.6 before (table below). A first attempt, a start from the preset's settled node voltages, did not converge at ss and ff and was taken out (design note "Loop bench: transistor run started from the preset's node voltages, not kept").

The one run of 40 transistor cycles from the same preset and error is `make loop-full`, which keeps the start from the logic's reset with register writes on edges 5 ns apart. It was run once at tt on commit c3e2bb0, before the ring and buffers were made ready for layout, so the table compares it with the two runs of the sign-off run of commit 14e4f9f on the same circuits.

| figure at tt | one run (`make loop-full`) | two runs (sign-off run) |
|---|---|---|
| lock asserted after the 200 ps start, cycles | 21 | 25.05 settling, 9.00 transistor (lock_count 4) |
| worst phase error over the last 10 cycles | 5.56 ps | 4.92 ps settling, 6.29 ps transistor |
| period deviation | 0.47 ps over the last 20 of 40 cycles | 3.98 ps over the transistor run's 20 cycles |
| divided cycles without 16 edges of phase[0] | 0 of 40 | 0 of 20 |
| supply power | 20.2 mW | 20.2 mW |
| CPU minutes | 80.9 (fit 6.4, closed loop 74.5) | 56.7 |

The transistor run's period deviation includes the correction of the 200 ps start, which the one run's last 20 of 40 cycles leave out.

CPU minutes of each bench in the sign-off run (user and system time of its simulator runs, printed as cpu_seconds), against the shares of the plan. The machine ran nothing else. The whole `.ci/run` took 81.3 minutes of wall time on eight cores, of which the spec runs took 58.7 (the flow alone 44.3) and the faults 13.1, and the loop bench's two runs side by side put up to eleven simulations on the eight cores. The sign-off run of commit df263dc, with the old settling oscillator, took 4.4, 3.8 and 30.2 CPU minutes for the fit, the settling run and the transistor run at tt, 4.0, 3.5 and 29.5 at ss, and 4.6, 3.7 and 35.6 at ff.

| bench | tt | ss | ff | sum | share |
|---|---|---|---|---|---|
| loop: fit | 5.0 | 4.5 | 5.5 | 15.1 | 3 × 5 |
| loop: settling run | 4.4 | 4.1 | 4.1 | 12.7 | 3 × 5 |
| loop: transistor run of 24 cycles | 34.0 | 32.5 | 41.9 | 108.4 | 3 × 35 |
| loop, whole bench | 43.5 | 41.2 | 51.6 | 136.2 | 3 × 45 |
| loop: transistor run of 20 cycles, sign-off run of commit a7a3bdb | 29.8 | 28.8 | 33.6 | 92.2 | |
| loop, whole bench with 20 transistor cycles, sign-off run of commit a7a3bdb | 38.5 | 37.2 | 42.9 | 118.6 | |
| vco | 26.1 | 20.2 | 29.1 | 75.4 | 3 × 10 |
| tdc | 2.8 | 2.7 | 3.0 | 8.4 | 3 × 3 |
| div | 4.0 | 3.5 | 5.8 | 13.2 | 3 × 4 |
| logic | 12.9 | | | 12.9 | 5 |
| flow, two threads | 76.9 | | | 76.9 | 15 |
| all | | | | 323.0 | about 280 with the model, phases and drawn ring |

The vco, logic and flow benches are over their shares, and the loop job at ff over the 45 minutes a job may take; signoff/pending says so (ci_bench_budget). The vco bench's hop case and supply steps added about 8 minutes at tt and 6 at ss and ff, and its fine staircases are still about half of its time points; a third cut was tried and not kept (design note "Oscillator bench: third cut"). The transistor run now takes 24 cycles in place of 20, so that lock rises a cycle before its judged 10 with three cycles of loop delay, which cost 4.2, 3.7 and 8.3 CPU minutes at tt, ss and ff against the sign-off run of commit a7a3bdb. The logic bench runs every case on the three final tables in 12.9 CPU minutes against 4.8 before: it has 144 more checks, and the logic's carry-save arithmetic runs 2.4 times slower in Icarus (design note "Logic: paths closed at 50 MHz"). The flow spends most of its time in routing and its two pin accesses, and it runs on two threads so that it does not end CI's run (design note "Logic: cost of the stock flow"). A two-core machine holds about 220 CPU minutes in CI's 120, so the whole run does not fit there.

With the analog blocks moved to transistors one at a time (`make loop-steps`, run at tt on commit e25033d), the behavioural loop locked at cycle 21.94, the loop with the detector on transistors at 20.94, with detector and divider at 20.96, and with the ring as well at 22, with worst errors of 21.4, 25.8, 8.2 and 8.2 ps over the last ten cycles. The last step is the loop bench's own deck.

The band table below is drawn by `make plots` from the tables recorded in doc/tables (the run of `make vco-table` started at commit cd6ff81, whose tables the run of commit 84a27c1 read again unchanged). The lock transient is still the one-run loop at tt of the sign-off run of commit 22f9ca8, on an earlier ring.

Model rows (bandwidth, peaking, lock time, jitter, model agreement) and the phase spacing are not in the design yet, and stand in signoff/pending.

![band table](doc/plots/band_table.png)

![lock transient](doc/plots/lock_transient_tt.png)

## Use

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop at tt in the two-run form (fits the ring and detector, then the settling run and the transistor run side by side from a 200 ps phase error) |
| `make loop-full CORNER=ss` | the one run of 40 transistor cycles from the same start at one corner |
| `make test` | what CI runs: builds the logic, runs the unit tests of the measurement code, the settling oscillator and the logic, then `signoff run signoff/euclase.toml` whole, and prints signoff/pending |
| `make vco`, `make tdc`, `make div` | one block bench at tt |
| `make vco-table` | reads the whole band table at both fine ends, with every other reading of the vco bench, at tt, ss and ff side by side, and records the tables in doc/tables with the commit the run started from |
| `make tdc-full CORNER=ss` | runs the detector's full 10 ps staircase at one corner |
| `make loop-reference CORNER=ss` | runs the one run with the early reference edges 20 ns apart, the setting against which the loop bench's own was chosen |
| `make loop-steps` | runs the closed loop with blocks moved to transistors one at a time (behavioural, detector, divider, ring) |
| `make mutants`, `make planted` | run the logic's unit tests against copies with each of the nine logic mutants of tests/rtl/mutants applied, the logic bench on the tt table with each of tests/rtl/bench_mutants (which must make the case the patch names miss there), and the unit tests with each planted case of tests/planted (a failing case, and deliberate bugs in the settling oscillator and the count and correction checks), and fail unless each is caught (`make test` runs both within the unit tests) |
| `make logic-against REV=2bc4ab0` | runs the current logic bench on the logic of another commit and lists each case's verdict beside the current logic's |
| `make plots` | redraws the plots in doc/plots, the band table from doc/tables and the lock transient from the latest loop run (`make plots PLOTS=band` draws the band table alone) |
| `tclsh benches/buffer_check.tcl` | a design bench of the phase and divider buffers driven by an ideal three-phase sine set, run by hand with the same SIGNOFF_* variables as a sign-off command bench |

Every make target in the table except `make mutants`, `make planted` and `make logic-against` installs the Debian packages it uses. Clone into a path without capitals, because ngspice lowercases the deck and with it the path of the logic that d_cosim loads. CI reads fewer points than `make vco-table` and `make tdc-full`. The whole band table was last read by `make vco-table` started at commit cd6ff81, and the detector's full staircase at tt on 2026-12-22 (design note "Detector bench: fewer readings and a looser step").

## Tools

The project needs ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog 13 (with ngspice's ivlng shim), Yosys with read_slang, tclsh 8.6, the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`. `signoff` judges the project. Its verdict is the last line of `signoff run`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: ring (with delay_stage), var_bias, buffer_bias, buffer_amplifier, phase_buffer, div_buffer, divider, pfd, tdc, ref_buffer, and the top euclase_pll |
| model/ | the settling run's oscillator and divider in Verilog-A |
| rtl/ | the logic: TDC capture, loop gain, PI filter, lock detector, clock monitor, divided-clock counter, sequencer with its band search, calibration and track control, serial divider, register block |
| benches/ | Tcl benches (vco, tdc, div, loop, logic), their libraries in benches/lib, the d_cosim harnesses in benches/cosim, the logic bench and reset test in benches/logic, and the behavioural blocks of the loop steps in benches/behav |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code (tcltest) and of the logic (Icarus), and their inputs in tests/cases |
| doc/ | the design review table, design notes in doc/notes, plots in doc/plots |
