Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was shown with a failing case, and the plan was changed to fix it. The last column names the test or run that covers the finding and says whether it exists now. Rows whose covering test is not built yet also stand in signoff/pending.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A loop gain of 0.19 per cycle with the integral path at g²/4 and two cycles of delay gives 2.79 MHz and 1.57 dB, above the bandwidth limit in every band.
     - serious
     - g = 0.128 with ρK = g²/6 (1.51 MHz, 1.0 dB; 1.03 to 2.09 MHz over ±30% in K), set by the bw register.
     - Bandwidth and peaking rows of the model bench (pending), PI filter test in tests/rtl (exists).
   * - DR2
     - A TDC code of sign × taps leaves a dead band one step wide, and the fine-code rounding then wanders 86 ps peak to peak at ss.
     - serious
     - Mid-rise code e = sign × (taps + ½), decoded in the logic.
     - Decoder cases in tests/rtl (exist), jitter row of the model bench (pending).
   * - DR3
     - A lock detector needing 32 cycles within ±2 codes cannot assert within a 40-cycle transistor run.
     - serious
     - lock_count register (reset value 16), presets for band, fine and gain, and skip bits, so that the loop bench starts in track.
     - loop bench, lock_typical and lock_corners (exists); its CPU time is recorded in the README.
   * - DR4
     - Acquisition left too early, band walks started needlessly, and track could wait for lock forever.
     - serious
     - Fine preset from the last search count, acquisition gains twice tracking, 16 cycles within ±4 codes to leave acquire, walks only after 16 cycles at a rail with the TDC saturated, calibration failure after 256 track cycles.
     - The logic bench's lock from reset at 400 and 800 MHz, and its target outside every band, which ends in cal_fail with lock never claimed (exist). No case isolates a band walk. The lock-time rows of the model bench are not built yet (signoff/pending lock_time_400, lock_time_800).
   * - DR5
     - A normalisation step at a locked code of 230 clips at 255 and reads K 35 to 69% low.
     - serious
     - Recentre before normalise, D at most 63, and each half held until the TDC has moved 12 codes.
     - Normalisation cases of the logic bench at K = 0.1, 0.25 and 0.45 with ±3 codes of residual, and its recentre cases (exist). The bandwidth rows of the model bench are not built yet (signoff/pending bandwidth_min, bandwidth_max).
   * - DR6
     - A 1050 MHz top band at tt falls below 800 MHz at ss after any extraction loss above 9%.
     - serious
     - Top band 1.3 GHz and bottom 280 MHz at tt in schematic with wire estimates; divider and its buffer to 1.1 times the top band.
     - vco bench band table and band_high (exists, schematic); the extracted check waits for the ring layout (pending). The fix is not met now: the phase buffers' larger input pair (AN3) took the top band to 1120 MHz at tt and 917.7 MHz at ss, so an extraction loss above 12.8 % puts it under 800 MHz at ss. The div bench runs the divider at the ring's top band only, not at 1.1 times it, so the margin of the fix is not run.
   * - DR7
     - A fine range sized at 800 MHz leaves 17% overlap in the bottom band at tt, because node capacitance grows across the bank.
     - serious
     - Fine range of 1.6 band steps in the lowest band that holds 400 MHz at ss, and overlap judged over the pairs that hold 400 to 800 MHz.
     - vco bench band_overlap and fine_step at every corner (exist). band_overlap failed at ff (10.9 % in the sign-off run of commit 22f9ca8) until the keepers of FL1 went in (AN1).
   * - DR8
     - A search window of 32 cycles resolves 3.1% against a 2% band step, so the search can end 4.5% fast.
     - minor
     - 64 reference cycles a bit, and the last count presets the fine code.
     - The logic's band search counts div_clk over 64 reference cycles a bit, and runs in the logic bench's lock from reset at 400 and 800 MHz (exist). The search's worst residual in the model is not built yet (signoff/pending lock_time_400, lock_time_800).
   * - DR9
     - A stopped reference leaves lock high; a railed fine code keeps lock; a small phase jump forces a full restart.
     - serious
     - Reference watchdog in the div_clk domain, loss of lock on a railed fine code, saturation back to acquire without a new search.
     - Stopped reference, railed fine code, and small and large phase jump cases of the logic bench (exist).
   * - DR10
     - At lock the sense-amplifier flops settle 0.1 to 0.3 ns after the reference edge, so a rising-edge capture can mix codes.
     - minor
     - TDC captured on the falling edge of ref_clk.
     - loop bench on transistors (exists); the flow's timing is pending.
   * - DR11
     - A detector behind adc_bridge places edges only to the time step, 400 ps at 50 steps a cycle.
     - serious
     - Phase-domain model whose oscillator outputs the phase error as a voltage sampled at reference edges.
     - Model not built (pending), model_agreement (pending).
   * - DR12
     - One fine LSB (0.13 to 0.22 fF) is below the smallest varactor and must match the unit within 1/15.
     - minor
     - Binary bits use the unit device over 1/16 to 8/16 of its control swing.
     - vco bench fine_monotonic and fine_step (exist at every corner). fine_monotonic failed at tt and ff in the sign-off run of commit 22f9ca8, and the fix was replaced by FL3's finger array (AN1).
   * - DR13
     - 640 separate transients of the oscillator take about 16 minutes a corner.
     - minor
     - Codes swept as a staircase inside one transient.
     - vco bench run time, recorded in the README. The staircase is in, but the vco bench took 15.0 to 21.7 CPU minutes a corner in the sign-off run of commit 22f9ca8 against a share of 8, and more with the keeper ring (CT1), which stands in signoff/pending (ci_bench_budget).

Findings on the first loop
--------------------------

The first loop that locked on transistors was reviewed, and the changed plan was reviewed again (rows CP). Each row was shown with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL1
     - An off band capacitor's bottom plate is held at vdda only through 8 to 12 kΩ, so at 400 MHz only 6 to 61% of bits 0 to 3 switch at tt, and the slow-end overlap falls to 11% at ff.
     - serious
     - Keeper resistor in series with each pull-up, R·C near 3.5 ns, and the bits refitted.
     - band_overlap at every corner in the vco bench (exists, AN1).
   * - FL2
     - A band held from 27 °C drifts by about 405 LSB over -40 to 125 °C, more than any fine range.
     - serious
     - Band hop in track by the measured pitch with 32 codes of hysteresis, and taps that may follow an nfet threshold.
     - First-hop case of the logic bench with the pitch 25% off, and its temperature ramp with two hops (exist). The model's drift run and the 125 °C transistor run are not built yet (signoff/pending temperature_hold). The drift itself is shown by the runs under SR1.
   * - FL3
     - The ratio of the four binary varactors to a thermometer unit moves from 0.93 at ss to 1.14 at ff, so no single size is monotonic and under 500 kHz at every corner.
     - serious
     - Four-finger units, bits 3 and 2 as whole fingers over the full swing, bits 1 and 0 on fractional swing.
     - fine_monotonic and fine_step at every corner in the vco bench (exists, AN1). Bits 1 and 0 moved to the middle of the window.
   * - FL4
     - Per-buffer bias and small amplifiers give 3.29° worst phase error over 30 tt samples before any ring mismatch.
     - margin
     - One shared bias and about four times the amplifier area.
     - Built (AN3). The phases bench is not built yet (signoff/pending phase_spacing).
   * - FL5
     - The line reads one tap for every error below 1.2 steps at ff, so e = sign × (taps + ½) decodes +2 ps as +32 ps and doubles the limit cycle.
     - serious
     - Decode e = sign × (taps − ½), with taps = 0 read as 1.
     - Capture test of every code in both signs (tests/rtl/decode_tb.sv), the tdc bench's range on the same decode, and the transistor loop bench, which locks with this decode at every corner (exist). The model's TDC transfer is not built yet (signoff/pending loop_model).
   * - FL6
     - The sign flop samples 51 ps before the detector's reset clears its input at ff, so every positive error could read negative.
     - margin
     - Sign flop clocked by the stop edge, its margin printed and failing under 150 ps.
     - tdc bench, row tdc_sign_margin at every corner, and the fault tests/faults/tdc_sign_clock_delayed.patch, which puts the old delayed clock back (exist).
   * - FL7
     - The tdc bench sweeps to ±1 ns, captures at a fixed time and passes a doubled step.
     - measurement
     - Both signs interleaved to ±(T − 1 ns), capture at the simulated fall of ref_clk, range judged by the decoded error within one step.
     - tdc bench with tdc_range judged on the mid-rise decode, and tests/tdc_measure.test, in which a doubled step fails the range (exist). The sweep to ±19 ns showed that the detector is blind for 1.3 to 2.3 ns after a pair of edges (doc/notes/tdc-dead-time.md).
   * - FL8
     - The div bench changes N 1 ns after div_start and only upward, and does not judge latency − N.
     - measurement
     - N and div_start changed on one reference edge in both directions, latency − N judged.
     - div bench: nine restarts through every N, up and down, on reference edges, latency − N judged, and the ring required (exists). tests/div_measure.test tests the counts.
   * - FL9
     - With div_clk stopped in track the TDC word holds and lock stays high while the fine code walks.
     - serious
     - div_clk toggle synchronised into ref_clk, lock cleared after three reference cycles without a divided edge, and the lock output gated by the reference watchdog.
     - Stopped divided clock and stopped reference cases of the logic bench (exist).
   * - FL10
     - The integrator reloads from FINE in every state but acquire and track, and counting the normalisation one cycle off halves or doubles K.
     - serious
     - Per-state hold, load and run controls, ±D added after the integrator, counted from the first affected sample.
     - Normalisation cases of the logic bench at K = 0.1, 0.25 and 0.45, and the logic fault tests/faults/normalise_count_early.patch, which counts from the cycle the offset is applied (exist).
   * - FL11
     - 9 of 27 single-line mutants of the logic pass all 301 unit checks.
     - test quality
     - Cases at each boundary and every bw, and the mutants kept as patches applied to a copy.
     - The nine mutants as patches in tests/rtl/mutants, applied to a copy by tools/mutants.sh from `make unit`, each caught by tests/rtl/pi_filter_tb.sv (exist).
   * - FL12
     - The benches needed about 465 CPU minutes where CI has 120 minutes and a machine may have two cores.
     - serious
     - KLU in the loop, vco and div decks, a larger step in the loop bench only where it matches a 6.25 ps run, the vco and tdc benches cut to fewer readings, jobs equal to cores and loop rows first.
     - CPU table in the README from the CI run (exists). Partly built: KLU, the fewer readings, early reference edges 5 ns apart and fewer, shorter ring fits are in. Bypass, larger loop steps and trtol 7 with 12.5 or 25 ps steps were tried and left the loop unlocked (doc/notes/loop-early-edges.md, doc/notes/loop-run-time.md). Lean detector flops and the trimmed run followed (CT1), but the final ring costs more a point, and in the sign-off run of commit 0ff4dff the whole took 390.6 CPU minutes. The loop and vco benches are still over their shares, so the budget is not met (signoff/pending ci_bench_budget).
   * - FL13
     - Ten cycles in lock can't carry the period deviation over the last 20 of 40 cycles.
     - serious
     - One 40-cycle transistor run a corner, made cheap.
     - loop bench, period_deviation at every corner (exists). The 40-cycle run is kept at every corner. It still takes over 30 CPU minutes a corner, so its cost stands in signoff/pending (loop_two_run_form, ci_bench_budget).
   * - FL14
     - tests/tdc_decode.test exited 0 with a failed case.
     - serious
     - Exit non-zero on any failure.
     - Unit tests, and a planted failing case that `make unit` applies to a copy through tools/planted.sh (both exist). That run showed that the first fix still exited 0, and that tests/loop.test did too (doc/notes/test-exit-status.md).
   * - FL15
     - The period-deviation and power windows, the vco band choice, fine step and monotonic check, the divider's miscount count, the tdc range and the log check have no known-answer tests.
     - test quality
     - Procedures in benches/lib with known-answer tests.
     - tests/loop.test (windows, lock test, worst error, lock cycle), tests/spice.test (log check), tests/vco_measure.test, tests/div_measure.test and tests/tdc_measure.test (exist).
   * - FL16
     - Notes gave the fit deck as four times faster than the whole top and the tdc bench as two minutes at tt, which the runs contradict.
     - minor
     - Measured figures that name their run.
     - doc/notes (loop-run-time.md now names its runs).
   * - CP1
     - The first band hop used an unmeasured pitch, up to 26 codes off at ff, which saturates the TDC for 270 cycles.
     - serious
     - A pitch state after normalisation steps the band each way and takes P = P0 + slope/K.
     - First-hop case of the logic bench with the pitch 25% off (exists). The model drift run at ff is not built yet (signoff/pending loop_model, temperature_hold).
   * - CP2
     - Normalisation read K at 0.81 to 0.91 of its value while the frequency still drifted.
     - serious
     - K from the mean of the two halves' slopes, the held integrator corrected after each pair.
     - Normalisation cases of the logic bench with ±3 codes of residual (exist).
   * - CP3
     - A whole-code preset 0.3 LSB high locked only at cycle 78 at ff.
     - serious
     - Preset entry into track with a fraction byte from the fit.
     - The loop bench enters track with the fit's fraction byte at every corner, and unit cases of the fraction load (exist). The model swept over the fraction is not built yet (signoff/pending loop_model).
   * - CP4
     - The planned CI items summed to 210 CPU minutes, 105 minutes on two cores with perfect packing.
     - serious
     - Loop 25 minutes a corner, model 5, vco 8, tdc 4, div 2, phases 0.4 a sample.
     - CPU table in the README from the CI run. Not met yet (signoff/pending ci_bench_budget).
   * - CP5
     - Recentre and walks stepped the band while the integrator held, so acquire restarted a whole band step off.
     - margin
     - Every band step moves the integrator by the pitch.
     - Recentre and hop cases of the logic bench (exist). Model lock at ss and ff with the search landing at fine code 20 is not built yet (signoff/pending loop_model).

Cases from the second review
----------------------------

These cases were found by reading the plan. Each was checked against the design as built, by the shortest run that shows it where one exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The band is chosen at one temperature and then held. A ring locked near a fine rail drifts by several percent as the die warms from 27 to 125 °C, more than the fine headroom, so the loop loses lock.
     - serious
     - Open, and shown: at tt the ring in the top, held at band 23 and fine code 126 (799.95 MHz at 27 °C), runs at 748.6 MHz at 125 °C and 834.2 MHz at -40 °C. The whole fine range of that band spans 774.2 to 828.1 MHz at 27 °C, 727.9 to 771.3 MHz at 125 °C and 806.3 to 864.5 MHz at -40 °C, so 800 MHz is out of reach at both ends (runs of the top with the codes held, 60 to 100 ns after start). The design needs a ring whose frequency is compensated in temperature, or a band step taken in track without losing lock.
     - signoff/pending (temperature_hold).
   * - SR2
     - At ss and 400 MHz adjacent bands are about 159 fine codes apart while the recentre window 64 to 191 spans 127, so some targets have no acceptable band, and a ±63 normalisation step then clips.
     - serious
     - Recentre window 32 to 223, wider than the largest band pitch that 25% overlap allows, and D limited to the headroom to the nearer rail.
     - Recentre cases of the logic bench at fine targets 28, 36, 219 and 227 (exist). Targets on both sides of each edge in the model are not built yet (signoff/pending recentre).
   * - SR3
     - In lock the noise keeps nearly every sample in the two codes beside zero, so the small-signal TDC gain is about 1.7 times the 12-code gain that normalisation measures, and the true bandwidth exceeds 2.2 MHz at ss.
     - serious
     - Not built yet. Bandwidth is to be measured in the model with the budgeted noise injected and phase modulation below one step.
     - signoff/pending (model bench).
   * - SR4
     - A new N written while running never starts a band search, so the loop walks the band three times and sets cal_fail near 740 MHz.
     - serious
     - An accepted change of ndiv clears lock, restarts the divider and runs the sequence again from its start (settle, unless skipped). An equal or refused value changes nothing.
     - Case in tests/rtl/pi_filter_tb.sv, and the logic bench's cases changing N 16 to 8 and 8 to 16 in track and during search (exist).

Findings on the logic landing
-----------------------------

The logic, its tests and its records were reviewed at commit 72bbe19 (rows LG and RC), and the changed logic plan again (rows CL). The cases named below are those of the logic bench, run on the tt and ss plant tables typed in from the sign-off run of commit 22f9ca8. `make logic-against` runs the same bench on the logic of commit 72bbe19 and lists each case's verdict on both.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LG1
     - Locked at 800 MHz, the detector word held at 1 tap late keeps lock for 200,000 cycles while the loop hops 14 bands. Nothing checks frequency in track, and each hop clears the rail count.
     - serious
     - The cycle counter runs in track over windows of 1,000 reference cycles (CL4). A count outside 999 to 1,001 clears lock and sets lost_lock, and lock then waits for a good count.
     - Cases "detector frozen at 0 taps", "at 1 tap late", "at 12 taps late" and "at the smallest early code": lock low within two windows and not claimed again in 8,000 cycles. All four miss on the logic of commit 72bbe19.
   * - LG2
     - With the ring scaled by 0.9825 at N = 16 the loop settles at fine 53 with the phase at -294 ps, the step down moves 53 of about 146 codes, pitch_down reads 105 and track starts saturated.
     - serious
     - The pitch state starts each step from a phase within 2 steps, makes up a clamped move by a fine offset during the four cycles before it, and reads each direction four times, repeating small steps over several cycles.
     - Cases "pitch with the ring scaled by 0.9825" and "pitch over 50 ring scales from 0.97 to 1.03": each pitch within 7 codes, no saturation. The sweep misses on the logic of commit 72bbe19. The single case misses there on the plant table of the sign-off run of commit bea801c, but passes on the regenerated table.
   * - LG3
     - A ring scaled by 0.985 locks at band 24, fine 39, and a drift of +3e-6 a cycle runs the fine code to 0 with no hop, because the hop arms only inside 48 to 207.
     - serious
     - The hop is armed on entry to track, and fires and rearms on the fine code.
     - Cases "hop from fine 36", "44", "212" and "220" with drift toward the near rail: a hop and no lost_lock. All four miss on the logic of commit 72bbe19.
   * - LG4
     - A 27 to 125 °C ramp over 20 µs at tt drops the stored pitch to 120 against about 147, and the next hop saturates and sets lost_lock.
     - margin
     - The pitch is read 128 cycles after the hop less the slope before it, at most 8 codes from the pitch used, and not read when that slope is still bending.
     - Case "27 to 125 C in 20 us and back" on the tt and ss tables: no lost_lock, pitches within 7 codes. Both miss on the logic of commit 72bbe19.
   * - LG5
     - Deleting the integrator move of recentre, or the divided-clock term of the filter's run, leaves the logic bench without a failure, because the recentre cases never entered recentre and the stopped-clock check allowed 2 codes.
     - test quality
     - Recentre cases preset at their target and checked to run or skip recentre with no saturation after it, and the stopped-clock case checks the integrator exactly.
     - Deliberate-bug patches in tests/rtl/bench_mutants, each caught by `make mutants` (part of `make test`).
   * - CL1
     - A direction that falls back to P0 keeps an error of 10 to 60 codes against a hop tolerance of 7 at ff, and its first hop loses lock.
     - serious
     - A saturated step is taken again as one block, then with its move shifted by 13 TDC steps of phase, and a third saturation fails calibration, so track never starts on an unmeasured pitch.
     - Cases "pitch 40 codes above nominal at K = 0.45" and "below": pitches within 7 codes and the first hop keeps lock. The case above misses on the logic of commit 72bbe19, the case below passes there.
   * - CL2
     - A hop down refines the down pitch, which is next used on the pair below, while the reverse hop uses the pitch state's value.
     - serious
     - Pitches are kept for the eight band pairs around the calibrated band, each read after a hop over it and seeding its unread neighbour, bounded to 32 to 191.
     - The ramp cases of LG4, out and back.
   * - CL4
     - A 64-cycle window with ±1 of synchroniser ambiguity leaves its limits only after 1.6 to 3.1 % of slip, so a word frozen at the smallest code keeps lock for 220 to 440 µs.
     - serious
     - W = 1,000 with limits W ± 1.
     - The frozen-detector cases of LG1.
   * - CL5
     - With skip_settle, an ndiv write in track carries the track count into the first search window, and the search lands 16 to 32 bands off.
     - margin
     - The counter's enable stays low for at least four cycles at every start. With skip_settle, settle lasts four cycles.
     - Case "N 16 to 8 in track with skip_settle": the search lands in the band a clean search finds. It misses on the logic of commit 72bbe19, whose counter does not run in track.
   * - RC1
     - A tclsh stub that exits 127 makes tools/planted.sh print "caught" and exit 0.
     - serious
     - A catch needs tcltest's failure line for the case that the patch names and adds.
     - Run by hand on a copy with the stub, which now fails `make planted`. It is not repeated in CI.
   * - RC2
     - Absorbed edges, stale captures and sign samples of the tdc bench, and the logic bench's check count, gate nothing.
     - margin
     - Rows of the project's own configuration: tdc_absorbed_inside and tdc_stale_inside at 0, tdc_sign_samples at least 54, logic_checks at least 220.
     - tdc and logic benches in every sign-off run.
   * - RC3
     - DR6, DR7, DR12 and DR13 claimed coverage where the row fails or the case is absent.
     - honesty
     - Those rows now say what fails and where it is listed.
     - This table.
   * - RC4
     - Notes gave figures with no run, a note named a path of the machine, the plant table did not name its generator, and the plots did not name their commit.
     - honesty
     - Each note names its run or says that it was not recorded. The plant tables open with a line naming tools/plant_tables.tcl and their run, and each plot's title names its run.
     - doc/notes, tests/cases/plant_tt.txt and plant_ss.txt, doc/plots.


Findings on the analog blocks and the loop's cost
-------------------------------------------------

The analog netlists, the pending rows and the cost of the closed-loop deck were reviewed with the logic at commit 72bbe19 (rows AN and CT), and a 16-tap line was worked through the changed logic plan (row CL3). Runs named "working tree" are `signoff sim` runs on the circuits of the commit that added these rows; "sign-off run" is the `signoff run` of commit 0ff4dff on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AN1
     - analog/ring.sp held bare pull-ups on the off capacitors and 2.8/0.3 units with fractional-swing binary bits. Overlap was 10.9 % at ff and the fine code not monotonic at tt and ff, and the keeper and finger attempts that met overlap stood only on an uncommitted copy.
     - serious
     - The keepers and refitted bits are in the ring, bit 5 refitted again on the committed netlist, the units are four-finger instances (m=4), and bits 1 and 0 swing over the middle half and quarter of the window through new taps vf4, vf6, vf10 and vf12 of var_bias, the ring, the top and every bench.
     - vco bench at every corner: band_overlap 47.73, 45.13 and 47.92 %, fine_monotonic met, largest fine step 319.9, 375.6 and 266.5 kHz at tt, ss and ff (working tree and sign-off run alike, doc/notes/ring-band-keepers.md and ring-fine-fingers.md). The closed loop on this ring locks at every corner in the sign-off run (lock at cycles 21, 20.95 and 21.98, worst errors 5.56, 9.22 and 4.75 ps over the last ten cycles), once the fit reads its preset after the keeper nodes and var_bias have settled (doc/notes/loop-fit-bias-start.md).
   * - AN2
     - var_bias was a divider from vdda, with no temperature term and a window that scaled with the supply.
     - serious
     - A threshold-referenced and a ptat current, each set by an xhigh_po resistor, mirrored into the res_high_po ladder, so the taps rise about 1 mV/K.
     - vco bench prints the taps at its corner (figures vf0_v to vf16_v). Taps at -40, 27 and 125 °C and at 1.71 and 1.89 V by hand op runs in doc/notes/var-bias-reference.md: 0.72 and 0.95 mV/K at tt, 0.22 V/V against the divider's 0.295. The band hops over temperature are not rerun (signoff/pending temperature_hold).
   * - AN3
     - Each phase buffer built its own bias with a 12/0.3 input pair, and the input tail had 55 mV over its saturation voltage at ss.
     - serious
     - One buffer_bias for the nine amplifiers, input pair and loads at four times the area, a 20/1 input tail with 239 mV of headroom at ss (hand op deck, doc/notes/buffers-shared-bias.md). The buffers' gates replaced the ring's fixed capacitor, and the band table was read with them.
     - vco, div and loop benches load the ring with the new buffers (sign-off run, doc/notes/buffers-shared-bias.md); the tails carry 15 % less than the first cut's at tt and the reference resistor is not trimmed yet. The second stage keeps the first cut's sizes, because at four times the area it was too slow at ss. The phases bench that judges the spacing is not built yet (signoff/pending phase_spacing). The top band lost the margin of DR6.
   * - AN4
     - pending's best figures for band_overlap and fine_monotonic came from a netlist no commit held, one from a bench copy with 6 ns windows, and the review text gave a first cut's slowest band at ff as above 400 MHz where the note gave 398.4, 388.2 and 391.6 MHz.
     - honesty
     - Figures from committed netlists, each naming its run. The copies' attempts stay in the notes as history with their commits not recorded.
     - doc/notes/ring-band-keepers.md, ring-fine-fingers.md and vco-bench-windows.md. band_overlap and fine_monotonic are met and have left signoff/pending.
   * - CT1
     - 20 ns of the tt closed-loop deck took 3306 points at the 6.25 ps step, 3.46 iterations a point and 19 to 21 ms a point, and no solver setting halved it. The PFD and TDC took about 60 % of every point.
     - serious
     - Leaner sense-amp flops on the 24 taps, the run trimmed to its 40 cycles with the shortest preamble, fingers as one instance with m, and one try of a 12.5 ps step.
     - The acct table of the new deck in doc/notes/loop-cost-per-point.md, and the CPU table in the README from the sign-off run: the loop bench took 92.9, 92.3 and 109.0 CPU minutes at tt, ss and ff and the whole run 390.6, more than before, because the final ring's keeper resistors and the fit's longer readings cost more than the cut saved. Not met: signoff/pending loop_two_run_form and ci_bench_budget, with the three attempts.
   * - CL3
     - A 16-tap line breaks normalisation (its 12-code halves peak at 13.5 to 20.5 codes), acquisition at ff (390 cycles against 182) and the hop margin (7 codes to 4 at K = 0.45).
     - serious
     - The line keeps 24 taps, and the detector's cost is cut in its flops.
     - tdc bench at every corner with 24 taps (tdc_range 671.1, 862.1 and 491.1 ps at tt, ss and ff, sign-off run, doc/notes/tdc-lean-latch.md).

Findings on the two-run form
----------------------------

The two-run form of the loop bench was worked through against the specification and the recorded costs before it was built (rows TR). Figures named "sign-off run" come from the `signoff run` of commit 14e4f9f on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR1
     - With a fine slope fitted at half the ring's, the model and the settling run share the error and agree near 0 %, while the transistor loop from 200 ps differs by 32 % of the step after two cycles.
     - serious
     - Agreement is judged against the transistor run from the same start. The settling run's comparison with the model is printed as the detector's alone.
     - The loop bench prints no agreement figure until the model exists, so model_agreement stays in signoff/pending (loop_model).
   * - TR2
     - With lock_count 4 the lock output rises on four words and holds for any error short of saturation, so a ring 1.5 codes off its fit, or an inverted correction, passes.
     - serious
     - The transistor run is judged by lock held, the worst error within ±1.5 TDC steps and the mean period within 0.1 % over its last 10 cycles, with the count and correction checks of TR4.
     - loop::is_locked and loop::transistor_checks, tests/loop.test (lock-held, worst-error, frequency-off, is-locked), and the figures transistor_lock_held, transistor_final_error_ps and transistor_period_error_pct of the sign-off run.
   * - TR3
     - The transistor run is 115 ns of preamble plus 400 ns, 41 to 51 CPU minutes, and chained after the fits and the settling run the ff job takes 61 to 74 minutes.
     - serious
     - The fit is one staircase deck (design note "Loop fit: three readings in one deck"), and the transistor run starts from the fit's preset side by side with the settling run.
     - The CPU table of the README from the sign-off run, and signoff/pending ci_bench_budget for what stays over.
   * - TR4
     - A divider counting 17 then 15 moves the mean period by about 0.03 %, every mid-rise word is non-zero, and the first word moves the code for only half of the fractions.
     - moderate
     - Exactly N rising edges of phase[0] between successive divided edges in every one of the 20 cycles, and the fine code after the first two words moved against the preset with the sign of the 200 ps start.
     - loop::divided_counts, loop::count_errors and loop::correction_moves, tests/loop.test (counts-*, correction-*) with the planted patches count_off_by_one and correction_sign_inverted, and the figures transistor_count_errors and transistor_correction_right.
   * - TR5
     - The harness reads the fine code, not the integrator, so a hand-over of state at cycle 20 is off by up to 1.6 codes at tt, which alone parks the transistor run outside ±1.5 steps.
     - moderate
     - Both runs start from the fit's preset with its fraction. The harness logs the integrator with its 18 fraction bits at every reference edge, and the bench writes it beside each cycle's error.
     - loop::read_integrator and loop::write_cycles, tests/loop.test (integrator-read, integrator-missing, cycles-log), and the files settling_cycles.txt and transistor_cycles.txt of every loop run.

Findings on the final ring
--------------------------

The final ring was read and run in short decks at ss and ff, and its sign-off band tables were read, before it was frozen for layout (rows AR). Figures named "table run" come from `make vco-table` started at commit cd6ff81 (the whole band table and every other reading of the vco bench at tt, ss and ff, schematic with wire estimates), recorded in doc/tables.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR1
     - At ss band 0 ran 917.8 MHz, and about 57 fF more on each node brought it to 800 MHz, so a drawn stage had 12.8 % in frequency to spend. A node carried about 386 fF, of which 207 fF were three buffer inputs.
     - serious
     - The buffers' input pair is 17/0.6 in place of 24/0.6, about 47 fF an input in place of 69 fF, with no loss of matching, since the pair sets little of the buffers' delay spread (design note "Buffers: lighter input pair"). The bank's sizes are unchanged and the bottom band still reaches 400 MHz at ff.
     - Own row vco_top_band_slow (band 0 at fine 255 at least 1.0 GHz at ss): 1063 MHz in the table run. The drawn stage's extracted load is checked against the margin when the ring is drawn.
   * - AR2
     - Band 32 ran 436.85 MHz and band 31 436.60 MHz at fine 0 at ss, so the bit-5 carry stepped backwards, and 33 codes at tt.
     - serious
     - With the plates kept at vk and joined by one switch (AR3), the bit-5 carry steps forward at every corner with the bit weights of before (design note "Ring: band capacitors on shared bottom plates"). The bank was not refitted.
     - Own rows vco_band_step_min and vco_band_step_max (every adjacent step of the bands holding 400 to 800 MHz, at both fine ends in the LSB of either band, 40 to 191 codes): 74.4 to 150.0 codes at tt, 59.1 to 176.7 at ss and 76.1 to 142.3 at ff in the table run.
   * - AR3
     - At ss a hop from band 32 to 31 at fine 128 stretched the first period by 298 ps and summed -118 ps over the next periods (3.3 TDC steps), because the plates of the bits turning on were pulled from vdda to ground through their capacitors. The vco bench's hop case on that ring read -530 ps for 31 to 32 at tt.
     - serious
     - Every plate stays at vk, so a bit moves no charge into the common mode. The plate switches join at once and release late, and the fine drivers return their control charge through small capacitors to the varactor taps (design note "Ring: phase of a band hop").
     - The vco bench's hop case at every corner (bit-5 carry, each bit-4 carry and a bit-0 step inside the bands holding 400 to 800 MHz, each way, the fine code moved by the pitch on the same edge), judged by own rows vco_hop_typical, vco_hop_slow and vco_hop_fast at one TDC step of the corner: worst 19.3 ps at tt, 35.4 ps at ss and 11.0 ps at ff in the table run.
   * - AR4
     - At ss in band 0 the plate of bit 5 swung from 1.36 to 2.01 V with vdda at 1.71 V, and a released plate went to -0.28 V.
     - moderate
     - Plates are kept at vk, 0.37 of vdda, so an off or just released plate swings about it inside the rails.
     - Own row vco_plate_swing (every plate of stage 1 within 0.2 V of the rails over band 0, every band change and every hop): 0.050 to 1.233 V at tt, 0.128 to 1.121 V at ss and 0.031 to 1.294 V at ff in the table run.
   * - AR5
     - 90 mV more on the buffers alone moved phase[0] by 28 ps and the ring by 6 MHz through the buffers' input loading, and no budget held a supply term.
     - moderate
     - The vco bench steps each supply by 50 mV at the 800 MHz code at tt and prints the ring's frequency and phase[0]'s delay against each.
     - Figures push_* at tt in the table run: the ring moves 86.8 MHz/V with its own supply, -36.2 MHz/V with the buffers' and 56.5 MHz/V with var_bias's, and phase[0]'s delay of 414.8 ps moves -14.4, -244.4 and -0.7 ps/V. The datasheet and the noise budget's supply term take them when those are written.

Findings on the second logic landing
------------------------------------

The logic was run against cases its bench did not hold (rows LR). The cases named below are those of the logic bench on the three plant tables typed in from the final ring's whole band tables (tests/cases/plant_tt.txt, plant_ss.txt and plant_ff.txt), where every case now runs. Figures named "bench run" come from the logic bench (Icarus) at commit 6378226, and "against 2bc4ab0" from `make logic-against REV=2bc4ab0` at the same commit, which runs the same cases on the logic before these fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - A 2 µs reference gap during the search ended in the wrong band, or in cal_fail, in 8 of 48 runs, because the count stayed enabled through the gap and the watchdog reached only the lock outputs.
     - serious
     - The watchdog's gap flag is held in the div_clk domain until ref_clk's side has seen it. While it is set the sequence waits in settle, and it starts again from settle when the flag clears. lost_lock is kept, since only a start from the registers clears it. The watchdog counts 16 quiet divided cycles of a three-bit Gray count of ref_clk, so that a gap within one search window is caught at the slowest trial band (design note "Reference watchdog sampled near half the reference").
     - Case "reference gap at every search bit" (2 µs in the window of each bit at N = 16): passes on all three tables in the bench run, misses on all three against 2bc4ab0.
   * - LR2
     - Three frequency hits relocked using walks 1 to 3, and a fourth ended in cal_fail for good. ctrl's auto_restart bit drove nothing.
     - serious
     - Walks are counted per acquisition, from each loss in track. With auto_restart, a cal_fail starts the sequence again from settle. A band walk, or a loss with the detector saturated, restarts the divider, so that acquisition starts from a small phase instead of the one run up while the fine code slewed. A saturated detector clears the wait for a good frequency count, since a frozen detector never saturates.
     - Cases "five band-walk hits in a row", "auto_restart after cal_fail" and "cal_fail held without auto_restart": pass on all three tables. The first two miss against 2bc4ab0.
   * - LR3
     - bw = 12 on an ff plant oscillated for 2,572 cycles without a flag, because acquisition had no bound.
     - serious
     - Acquire fails calibration after 511 cycles without a band walk, enough for a search preset a count off to slew at K = 0.45. With every bw accepted, bw 0 to 3 failed to lock at N = 8 at tt and ss and bw 0 at N = 16 at ff, and bw 14 and 15 failed at N = 16 at ff and bw 15 at tt (Icarus, scratch copy of the bench with the register's check removed, not recorded). bw 0 to 3 and 13 to 15 are refused and flagged; bw 13 locked everywhere and is refused for one setting of margin.
     - Cases "acquisition bounded under a 10-step jitter" and "lock from reset at every accepted bw" (N = 16 and 8, each bw the register takes): pass on all three tables. Both miss against 2bc4ab0.
   * - LR4
     - bw = 0 locked from reset in 1,268 to 1,820 cycles and failed calibration at ff with N = 8.
     - moderate
     - bw 0 to 3 are refused (LR3).
     - Case "lock from reset at every accepted bw".
   * - LR5
     - The search count was read four reference cycles after its enable fell, while the counter stops two to three divided edges after the fall, up to 90 ns at the slowest trial band.
     - serious
     - The counter's running flag is synchronised into ref_clk. The search and the track window read the count only once they have seen it running in the window and then stopped, which at the slowest trial band costs a few cycles a bit. A count never seen running reads zero.
     - Case "search decisions on a still count with late divided edges" (the last divided edges placed 70 to 98 ns after the enable's fall, with the still count at 64): passes on all three tables, misses against 2bc4ab0.
   * - LR6
     - Lock from reset took up to 1,127 of 1,250 cycles, and the pitch state 188 to 432 cycles against 40 planned, because every move at ss was clamped.
     - moderate
     - The pitch state takes four steps, down and up in turn. The first each way lasts one cycle from a nominal pitch at N (a table of nine values from the final ring's tables), the second moves by the first one's reading and lasts eight cycles, or four blocks when biased. No step starts after cycle 120, and the state ends at cycle 140 once each way has a reading. The search's codes per count also come from a table at N. Divisions are sequential (below), which lengthens the normalisation by about 35 cycles.
     - Case "lock time over N and ring scale" (N = 8 to 16, scale 0.98, 1.0 and 1.02): in the bench run every lock within 1,000 cycles and every pitch state within 150 cycles; worst figures in the README. Misses against 2bc4ab0 (pitch state up to 319 cycles).
   * - LR7
     - A ramp at N = 9 on the tt table hopped 48 to 45 and lost lock after the first hop back.
     - serious
     - Cause: a pair not yet crossed took its neighbour's pitch, while on the final ring a bit-0 step and the carries beside it differ by up to about 2.3 times at ss, and the bit-5 carry at ff lies 40 to 50 codes off every other pair. Each pair now starts from the measured pair of its own parity, and the first hop over a pair holds the loop, reads the pitch's error from the phase slope, corrects the integrator and runs the ring the other way for as long as it ran wrong (design note "Hops over carries on the final ring's tables").
     - Cases "ramp out and back at every N" (one hop each way) and "ramp over two hops and back at N = 9, 12 and 16": pass on all three tables. The second misses at ss against 2bc4ab0; the first passes there, since its one hop crosses a pair the pitch state read.
   * - LR8
     - The plant was an older, smoother ring, with no carries like AR2, no ff table and K = 0.12 at tt.
     - serious
     - The bench runs every case on the final ring's three tables. Cases that named band 19 use each table's band nearest 800 MHz, and the preset entry runs each table's own corner with the transistor loop bench's fit.
     - Every case on the three tables: 0 failed checks in the bench run. Cases that analysis shows cannot pass are listed in the bench with their reasons, and their failed checks are counted apart; they stand in signoff/pending.
   * - LR9
     - -40 to 125 °C in 20 µs drifts the ring 9.6 %, and the type-II lag of about 700 ps exceeds the lock window at every corner.
     - moderate
     - The ramp cases run at 1e-6 a cycle, the fastest of 1, 2 and 3e-6 whose mean phase over a leg stays within half the lock window on every table (at most 0.24, 0.09 and 0.43 TDC steps at tt, ss and ff, against 1.31, 1.25 and 1.70 at 3e-6). That is some four orders of magnitude faster than a package heats. A loss the loop can recover from no longer ends in a lasting cal_fail (LR2).
     - Ramp cases of LR7. The 20 µs ramp stays as a listed miss.

The sequencer is split into band_search (the search windows and the still count), calibration (normalisation and the pitch state) and track_control (hops, the pitch table, the frequency window), under a sequencer that holds the state and the acquisition. Divisions are sequential: a serial divider of four quotient bits a cycle takes each half's slope in five cycles, and a second one takes the drift correction in three (from the cross products of each half's phase and length, which are known a cycle after the second half ends) and the gain in five. The pitch state reads its home slope over four or sixteen cycles, so it divides by a shift. Timing at 50 MHz is not known until the flow runs.

Findings on the two-run loop and the ring made ready for layout
----------------------------------------------------------------

The two-run loop and the ring made ready for layout were reviewed against waveforms as a designer reads them, and the changed plan again (rows PR). Row names restart in this section. The logic's findings of the same review (LT1, LF1 to LF4, PR1 to PR3) are covered by the logic's next change and the model, and stand in signoff/pending until then. Figures named "sign-off run" come from the `signoff run` of commit e66c1f5 on a clean clone, and "table run" from `make vco-table` started at commit 84a27c1, recorded in doc/tables.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LP1
     - In the settling deck at every corner the state went to track at 75 ns, back to acquire at 216 ns and to track again at 536 ns, so its lock was a second acquisition. The behavioural oscillator held div_clk still until 10 ns before its first edge, so the divided clock's reset synchroniser took the first two divided edges, the Gray count read still for three reference cycles and div_lost fired. The logic had been changed (a skip_acquire sequence went back to track after a loss) to let the bench pass.
     - serious
     - The oscillator runs its divided clock from the deck's start at the frequency of its codes, holds it low while div_start is high and restarts it on div_start's fall, as the transistor divider does (design note "Settling run: a lost divided clock in track"). The logic change is taken out, since no case needs it. A settling run that leaves track after the comparison edge or raises lost_lock is not locked.
     - Settling run of the loop bench: in track from the comparison edge to the end with no exit and no lost_lock at tt, ss and ff, lock at cycle 8.98, 8.99 and 9.98, worst error 11.2, 20.4 and 6.02 ps over the last 10 of 40 cycles. Oscillator cases runs-from-start, restart-held-low, restart-in-low-part and restart-again in tests/oscillator.test. A scratch settling deck with the oscillator and logic of commit 22c2bac leaves track once at tt. Logic bench without the change: 1419 checks, 0 failures.
   * - LP2
     - The transistor run corrects the 200 ps start by the proportional path in about 7 cycles, and its last 12 cycles are a straight phase ramp at the fit's residual; the lock test passed because the run ended partway down the ramp. The mean-period check cannot fail while the count and error checks pass.
     - moderate
     - The README and the figures say what the 20 cycles show: exactly 16 phase[0] edges in every divided cycle, the sign of the correction and the proportional correction of the start. Settling is shown by the settling run and, later, the model. The mean period is printed and no longer decides lock.
     - README (results table and the two-run paragraph). tests/loop.test case frequency-off (a period 0.2 % off is printed and decides nothing).
   * - LP3
     - At tt the period deviation of 4.43 ps is the spread of the periods while the 200 ps start is corrected; over the last 12 cycles it is 0.07 ps. The run is noiseless and the ring is not extracted.
     - moderate
     - The README names period_pp a noiseless bound on the loop's deterministic modulation from that start. The row is judged again on the extracted ring, and the noise budget gives the random part.
     - period_deviation row (met on the schematic, 4.43, 3.97 and 3.65 ps at tt, ss and ff in the sign-off run). The extracted ring and the noise budget stand in signoff/pending (ring_layout, noise_budget).
   * - AN1
     - At tt at the 800 MHz code, 50 mV on vk alone moved the ring 105 MHz/V, about 46 % of its supply pushing, through a divider at 0.37 of vdda drawing 0.55 mA.
     - serious
     - Not fixed. A reference off the supply (a resistor-fed lvt threshold driven by a complementary follower, 53 µA, settling in about 50 ns) was built in two forms and not kept: the hop across a carry follows vk's level steeply, and the first form (6.9 MHz/V through vk at tt) read a 155.5 ps hop at ss, the last (22.4 MHz/V) 37.3 ps at tt (design note "Ring: a bottom plate level that does not follow the supply, not kept"). The vco bench now prints the ring's frequency against vk and the share of its supply pushing that comes through vk.
     - vco bench figures vk_mhz_per_v, vk_supply_ratio, push_ring_vk_mhz_per_v and push_ring_vk_share_pct at tt: 109.3 MHz/V, 0.385 V/V, 42.1 MHz/V and 48.3 % in the sign-off run. signoff/pending vk_pushing.
   * - AN2
     - At ss across bit 5's and bit 4's carries the period straddling the switch moved by 87 to 137 ps, while the summed error stayed near one step. No figure bounded what the lanes see.
     - moderate
     - The hop case prints the largest change of a single period of phase[0] across each hop against the mean period before it (design note "Oscillator bench: the largest period of a hop"), kept for the datasheet.
     - vco bench figure hop_period_step_ps: 93.9, 146.1 and 64.2 ps at tt, ss and ff in the sign-off run. The datasheet stands in signoff/pending.
   * - AN3
     - At ss the top band runs 1050, 1035 and 1021 MHz with 0, 5 and 10 fF added a node, so 800 MHz holds up to about 109 fF a node, leaving 5 to 15 % after a drawn node's estimated 40 to 100 fF.
     - moderate
     - None before drawing. The first extracted stage is checked at ss before the tiles are wired.
     - The drawn ring (signoff/pending ring_layout).
   * - AN4
     - 90 mV on the buffers' supply moved phase[0]'s delay by -584 ps/V at ss against -244 at tt.
     - moderate
     - The pushing case runs at tt, ss and ff in the full-table run, and its figures are recorded with the band tables. The noise budget takes a supply term from them for a stated supply noise.
     - doc/tables/supply_pushing.txt from the table run: the buffers' supply moves phase[0]'s delay by -246.7, -326.3 and -164.8 ps/V at tt, ss and ff, and the ring by -35.9, -43.1 and -28.8 MHz/V. The noise budget stands in signoff/pending.
   * - PR4
     - A vk filtered below the loop's bandwidth has a time constant of at least 1 µs, while the uic decks read the ring after 62 to 115 ns and the settle state waits 0.4 µs, so vk would be about 0.6 V low.
     - moderate
     - No filter below the bandwidth. vk stays the divider, whose pole is near 290 MHz; the reference that was tried settled within 1 mV in 39 to 52 ns from a zero start.
     - The loop fit and the vco bench read the ring after vk has settled (every row of the vco bench met at tt, ss and ff in the sign-off run, except vco_hop_slow, pending as before).
   * - PR5
     - The slower machine took 1.44 to 1.71 times the CPU of a bench, so a loop job at the plan's ceiling of 59 minutes would take 85 to 100 there, past the loop bench's 90-minute time-out.
     - moderate
     - The transistor run holds the preset's band and fine code on the ring from its first point, so the ring settles while the logic is reset and written; the logic stays in reset for 20 ns and takes its writes on edges 2.5 ns apart, and the comparison edge comes at 70 ns in place of 115 ns (design note "Loop bench: transistor run with the preset's codes held from its start"). The run fails unless the logic takes the codes over before div_start falls, the ring runs at the preset's codes before the comparison edge and phase0's frequency has settled within a tenth of a TDC step's phase a reference period. A start from the preset's node voltages, which the plan names, was built first and did not converge at ss and ff (design note "Loop bench: transistor run started from the preset's node voltages, not kept"); a uic start from those voltages failed on the transistors' internal nodes.
     - Sign-off run of commit a7a3bdb: the same band, fine code and integrator at the comparison edge as the 115 ns start of commit e66c1f5 at tt, ss and ff, lock cycles within 0.04 cycles, period deviation within 0.02 ps, 8.6 to 8.7 % fewer time points; loop job 38.5, 37.2 and 42.9 CPU minutes at tt, ss and ff against 40.9, 40.3 and 47.6, under 45 at every corner. tests/loop.test cases handover-time, band-at, integrator-at, driven-fine, held-schedule, schedule-own, check-restart-held, closed-deck-held, settle-drift-known, settle-drift-sign, settle-drift-garbled, held-start-settled and held-start-bad, with their garbled-input cases.
Findings on the logic's timing and its fourth review
----------------------------------------------------

The logic synthesised to the kit's cells and timed at its slow corner, and the logic run against held-out cases (rows LT1, LF1 to LF4, PR1 and PR2 of the same review). The record of the changes and the failures met on the way is in design notes "Logic: the detector word registered for every reader" and "Logic: paths closed at 50 MHz".

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LF4
     - lock stayed high for one cycle after an accepted ndiv write: on the write's edge div_n was already 8 and lock still 1.
     - minor
     - The lock detector clears lock, its window and its loss counts on the edge that takes an accepted ndiv write (the register block's ndiv_changed), as it does when tracking ends.
     - Logic bench case "lock cleared on the edge that takes a new N": on the RTL of commit 428180b it missed on all three tables (lock still 1 on the write's edge), with the fix it passes on all three; logic bench 1431 checks, 0 failures. The RTL mutants are all still caught.
   * - LT1
     - the logic did not meet 50 MHz at the slow corner: the filter's half-cycle path took 32.9 ns at ss, calibration's 32.6 ns and the serial divider's 29.5 ns (48.0 ns in the stock flow's synthesis), and the gain's path through loop_gain's products into the filter 45.5 ns.
     - serious
     - The TDC word is registered once on a rising edge for every reader, so no reader keeps a half-cycle path, and the gains are set for three cycles of delay (g = 0.11 a cycle at bw 8, ρK = g²/6, bw 12 to 15 refused with 0 to 3). loop_gain registers α, ρ and their blends with α·2^7 + ρ, so the gain's products are off the filter's cycle. The filter forms its integrator and fine sums as carry-save sums with one carry chain each, the dividers take two radix-4 steps a cycle (four quotient bits, as before), and calibration and track control take every product that does not involve the new word beforehand; a pitch reading is written a cycle after its step ends.
     - The flow bench's rows logic_routed, logic_setup, logic_hold and logic_derate, met in the sign-off run of commit 3bcfa3e: 0 route violations, setup +0.975 ns at the slow corner and +3.806 ns at the fast, hold +0.209 and +0.105 ns, derate 5 %. Before the flow, the stock synthesis timed without wires at ss gave -20.14 ns on the registered word alone and +1.21 ns on the final logic (div_clk's cycle counter; ref_clk +2.11 ns), with 16,407 cells and 164,735 µm².
   * - LF1
     - a reference phase jump of ±550 ps during normalisation ended in a lasting cal_fail in 22 of 108 runs at tt, 6 at ss and 27 at ff.
     - serious
     - A saturated word from a pair's first end read on, or a word that moves more than 16 half steps from the cycle before (twice the fastest half's move), makes the pair a bad pair: it applies no correction, the phase is brought in, and the pair is taken again, while the pairs already summed stand. A pair brought in starts back toward zero, since the phase runs on past it for three cycles.
     - Logic bench cases "phase jump of 550 ps through normalisation" (every 6 cycles, both signs, N = 8 and 16) and "... through the pitch state" (every 8 cycles): on the RTL of commit 2e63352 the first missed on all three tables (cal_fail in 15 of 114, 8 of 128 and 28 of 106 runs); with the fix both pass on all three (no cal_fail, every run locked within 1250 cycles of the jump).
   * - LF2
     - cal_fail in track turned off every loss check.
     - moderate
     - The loss checks run in track whatever cal_fail says, and cal_fail only stops the lock detector from claiming lock.
     - Logic bench case "cal_fail in track keeps the loss checks": it missed on all three tables on the RTL of commit 2e63352 and passes with the fix; the unit test's check "four saturated words after cal_fail return to acquire" caught the first form of the fix, which still cleared the counts under cal_fail.
   * - LF3
     - a loss before a hop was checked left the hop's timer running, and the hop later wrote its pair's pitch from the old integrator (78 to 80 codes at tt).
     - moderate
     - A loss clears the hop's timer with its check, and no pitch is written on the cycle of a loss.
     - Logic bench case "loss before a hop is checked writes no pitch": it missed on all three tables on the RTL of commit 2e63352 (entries rewritten and the pair marked measured) and passes with the fix.
   * - PR1
     - with three cycles of delay the transistor run's lock would rise near cycle 12, after its judged window began.
     - serious
     - The two-run form's transistor run takes 24 cycles after its comparison edge in place of 20, and it fails unless lock rises at least a cycle before its last 10 (the figure transistor_lock_margin_cycles).
     - The sign-off run of commit 3bcfa3e at tt, ss and ff: lock rose at 12.00, 11.01 and 12.96 cycles, margins of 2.00, 2.99 and 1.04 cycles, all locked.
   * - PR2
     - registered for every reader, every fixed window in calibration and track control was a cycle off: K read 18 to 29 % low, a one-cycle pitch segment read the nominal move and both of the hop check's reads came before the hop.
     - serious
     - Every window moved by one cycle: normalisation's reference and end reads, the pitch state's home and step references and its segment end, the hop check's reads and its run the other way (four cycles). The loop bench's first two correction moves are read one edge later.
     - Logic bench cases "first pitch readings 40 codes above/below nominal" (with and without K = 0.45) and "first hop over bit 5's carry going down/up", with the existing "normalisation at K = ..." cases. With the pitch windows put back a cycle early every first reading came out at the nominal move and all four reading cases missed by 12 to 90 codes; with the windows moved they pass on every table, though over 12 noise draws at ss the up reading at K = 0.45 lay more than 10 codes off in 2. The carry hops keep lock and refine the pitch within 10 codes, and saturate the detector for one cycle at ss and ff (listed, with the reason).
