    // locked from reset at N, within the 25 us limit, held for 200 cycles; a bw setting of -1
    // leaves the register at its default
    task automatic lock_from_reset(input int ratio, input int setting = -1);
        int taken;
        int lost = 0;
        real frequency = 0.0;
        string label = "";
        reset_all();
        if (setting >= 0) begin
            write_register(BW, setting[7:0]);
            label = $sformatf("bw %0d, N %0d: ", setting, ratio);
        end
        start_full(ratio);
        wait_lock(1250, taken);
        check($sformatf("%slocked within 1250 cycles (took %0d)", label, taken), taken > 0);
        check({label, "no cal_fail"}, !cal_fail());
        saturated_cycles = 0;
        for (int k = 0; k < 200; k++) begin
            tick();
            lost += !lock;
            frequency += ring_frequency() / 200.0;
        end
        check($sformatf("%slock held 200 cycles (%0d low)", label, lost), lost == 0);
        check({label, "no saturation in lock"}, saturated_cycles == 0);
        check($sformatf("%smean output %0.4f MHz within 0.1%%", label, frequency / 1e6),
              frequency > ratio * 50e6 * 0.999 && frequency < ratio * 50e6 * 1.001);
    endtask

    task automatic lock_here(input int ratio, output int taken);
        reset_all();
        start_full(ratio);
        wait_lock(1250, taken);
    endtask

    // preset entry into track as the transistor loop bench makes it: registers written on
    // reference edges 5 ns apart, ctrl 157 on edge 11, a 200 ps error on edge 15 (cycle 1), and
    // lock judged over the last ten of 41 cycles with |e| <= 1.5 steps
    task automatic preset_entry(input string corner, input int preset_band, input real corner_step,
                                input real lsb_hz, input int gain, input int fine, input int fraction,
                                input real residual);
        real ideal;
        real worst = 0.0;
        int  low = 0;
        lsb_factor = lsb_hz / 800e6 * band_frequency(preset_band, 128.0) / band_slope(preset_band);
        step = corner_step;
        drift = 0.0;
        phase = 0.0;
        ref_running = 1'b1;
        div_running = 1'b1;
        divider_restarts = 1'b1;
        ideal = fine + fraction / 256.0 + residual;
        scale = 800e6 / band_frequency(preset_band, ideal);

        ref_half = 2500;
        rst_n = 1'b0;
        tick();
        rst_n = 1'b1;
        tick(2);
        write_register(BAND, preset_band[7:0]);
        write_register(FINE, fine[7:0]);
        write_register(FRACTION, fraction[7:0]);
        write_register(GAIN, gain[7:0]);
        write_register(BW, 8'd8);
        write_register(LOCK_COUNT, 8'd16);
        write_register(NDIV, 8'd16);
        write_register(CTRL, 8'h9d);

        // edge 12 comes 20 ns after edge 11
        ref_half = 17500;
        #1000;
        ref_half = PERIOD / 2;
        start_error = 200e-12;
        start_error_pending = 1'b1;
        tick(3);

        for (int cycle = 1; cycle <= 41; cycle++) begin
            tick();
            if (trace)
                $display("entry %s %+0.1f cycle %0d error %0.1f ps fine %0d integrator %0.2f state %0d lock %0d",
                         corner, residual, cycle, edge_error * 1e12, fine_code(),
                         dut.filter.integrator / 262144.0, state(), lock);
            if (cycle >= 31)
                low += !lock;
            if (cycle >= 32 && (edge_error < 0.0 ? -edge_error : edge_error) > worst)
                worst = edge_error < 0.0 ? -edge_error : edge_error;
        end
        check($sformatf("%s, %+0.1f LSB: lock high over cycles 31 to 41 (%0d low)", corner, residual, low), low == 0);
        check($sformatf("%s, %+0.1f LSB: worst error %0.1f ps over cycles 32 to 41 within %0.1f ps",
                        corner, residual, worst * 1e12, 1.5 * step * 1e12),
              worst <= 1.5 * step);
        divider_restarts = 1'b0;
        start_error_pending = 1'b0;
    endtask

    // the detector word held at one value while the divided clock runs on
    task automatic frozen_detector(input int taps, input logic late_word);
        int taken;
        int claimed = 0;
        int low_after = -1;
        logic flagged;
        lock_here(16, taken);
        check("locked", taken > 0);
        tick(100);
        frozen_taps = taps;
        frozen_late = late_word;
        frozen = 1'b1;
        for (int k = 0; k < 2016 && lock; k++) begin
            tick();
            low_after = k + 1;
        end
        check($sformatf("lock low within two 1008-cycle windows (after %0d)", low_after), !lock);
        flagged = lost_lock;
        check("lost_lock set", flagged);
        for (int k = 0; k < 8000; k++) begin
            tick();
            claimed += lock;
        end
        check($sformatf("lock never claimed again in 8000 cycles (%0d high)", claimed), claimed == 0);
        frozen = 1'b0;
    endtask

    // calibration from reset with N = 16, read as the pitch state hands over to track
    // errors against the plant's pitch at the hop codes 240 and 15, and at the code the pitch state
    // ended on, where it reads. A pitch that would carry the code past a rail from there is no
    // property of the ring, only of the plant's straight-line tables, so it is marked as beyond the
    // rail and judged by the first hop instead
    task automatic pitch_run(input real ring_scale, input real slope_factor, input real k_wanted,
                             output real down_error, output real up_error, output int saturated,
                             output logic reached, output real down_own, output real up_own,
                             output logic down_inside, output logic up_inside);
        int home;
        int preset_gain;
        real code;
        reset_all();
        scale = ring_scale;
        lsb_factor = slope_factor;
        if (k_wanted > 0.0) begin
            step = home_lsb() * REFERENCE / k_wanted;
            preset_gain = $rtoi(8.0 / k_wanted + 0.5);
            write_register(GAIN, preset_gain[7:0]);
        end
        start_full(16);
        pitch_saturated = 0;
        reached = 1'b0;
        for (int k = 0; k < 1500 && !cal_fail(); k++) begin
            tick();
            if (state() == TRACK) begin
                reached = 1'b1;
                break;
            end
        end
        home = band;
        code = dut.integrator_code;
        down_error = dut.control.pitch_down - true_pitch(home, home - 1, 240.0);
        up_error = dut.control.pitch_up - true_pitch(home, home + 1, 15.0);
        down_own = dut.control.pitch_down - true_pitch(home, home - 1, code);
        up_own = dut.control.pitch_up - true_pitch(home, home + 1, code);
        down_inside = code - true_pitch(home, home - 1, code) >= 0.0;
        up_inside = code + true_pitch(home, home + 1, code) <= 255.0;
        saturated = pitch_saturated;
        if (trace || $test$plusargs("pitch_trace"))
            $display("pitch scale %0.4f lsb x%0.3f band %0d code %0.0f down %0d (%+0.1f) up %0d (%+0.1f) saturated %0d",
                     ring_scale, slope_factor, home, code, dut.control.pitch_down, down_error,
                     dut.control.pitch_up, up_error, saturated);
    endtask

    // a step 40 codes off P0 at K = 0.45 may saturate the line and is then taken again with a
    // shifted move, so such a case judges the pitch and the first hop instead. The case opened by
    // the caller judges the pitch at the hop codes; the rest goes in the case named own_name
    task automatic pitch_case(input real ring_scale, input real slope_factor, input real k_wanted,
                              input logic saturation_allowed, input string own_name);
        real down_error;
        real up_error;
        real down_own;
        real up_own;
        int saturated;
        int taken;
        logic reached;
        logic down_inside;
        logic up_inside;
        pitch_run(ring_scale, slope_factor, k_wanted, down_error, up_error, saturated, reached, down_own, up_own,
                  down_inside, up_inside);
        check("track reached without cal_fail", reached && !cal_fail());
        check($sformatf("pitch down within 7 codes (%+0.1f)", down_error), down_error >= -7.0 && down_error <= 7.0);
        check($sformatf("pitch up within 7 codes (%+0.1f)", up_error), up_error >= -7.0 && up_error <= 7.0);
        end_case();

        begin_case(own_name);
        check("track reached without cal_fail", reached && !cal_fail());
        if (down_inside)
            check($sformatf("pitch down within 7 codes at its own code (%+0.1f)", down_own), down_own >= -7.0 && down_own <= 7.0);
        else
            $display("note %s: pitch down beyond the rail from its own code (%+0.1f), judged by the first hop", case_name, down_own);
        if (up_inside)
            check($sformatf("pitch up within 7 codes at its own code (%+0.1f)", up_own), up_own >= -7.0 && up_own <= 7.0);
        else
            $display("note %s: pitch up beyond the rail from its own code (%+0.1f), judged by the first hop", case_name, up_own);
        if (!saturation_allowed)
            check($sformatf("no saturation in the pitch state (%0d cycles)", saturated), saturated == 0);
        wait_lock(300, taken);
        check($sformatf("locked after the pitch state (took %0d)", taken), taken > 0);
        if (saturation_allowed) begin
            int last_band;
            int lost = 0;
            last_band = band;
            saturated_cycles = 0;
            for (int k = 0; k < 20000 && band == last_band; k++) begin
                tick();
                drift -= 3e-6;
                lost += !lock;
            end
            check($sformatf("band hopped from %0d (now %0d)", last_band, band), band != last_band);
            for (int k = 0; k < 300; k++) begin
                tick();
                lost += !lock;
            end
            check($sformatf("lock kept through the first hop (%0d cycles low)", lost), lost == 0);
            check($sformatf("never saturated in track (%0d cycles)", saturated_cycles), saturated_cycles == 0);
        end
    endtask

    // preset entry beside a hop trigger, with drift toward the near rail
    task automatic hop_from_preset(input int target, input real rate);
        int taken;
        int last_band;
        int lost = 0;
        reset_all();
        write_register(BAND, home_band[7:0]);
        write_register(FINE, target[7:0]);
        scale = 800e6 / band_frequency(home_band, target);
        write_register(NDIV, 8'd16);
        write_register(CTRL, 8'h1d);
        wait_lock(600, taken);
        check($sformatf("locked at fine %0d (took %0d, fine %0d)", target, taken, fine_code()), taken > 0);
        last_band = band;
        saturated_cycles = 0;
        for (int k = 0; k < 12000 && band == last_band && !lost_lock; k++) begin
            tick();
            drift += rate;
            lost += !lock;
        end
        check($sformatf("band hopped from %0d to %0d, expected %0d", last_band, band, home_band + (rate > 0.0 ? 1 : -1)),
              band == home_band + (rate > 0.0 ? 1 : -1));
        for (int k = 0; k < 300; k++) begin
            tick();
            drift += rate;
            lost += !lock;
        end
        check($sformatf("lock kept through the hop (%0d cycles low)", lost), lost == 0);
        check("no lost_lock", !lost_lock);
        check($sformatf("never saturated (%0d cycles)", saturated_cycles), saturated_cycles == 0);
    endtask

    // 27 to 125 C over 1000 cycles (20 us) and back; the tt ring runs 6.42 % slower hot
    task automatic temperature_ramp();
        real hot = 748.6 / 799.95 - 1.0;
        int taken;
        int last_band;
        int hops = 0;
        real down_error;
        real up_error;
        string leg_name;
        lock_here(16, taken);
        check("locked", taken > 0);
        last_band = band;
        saturated_cycles = 0;
        for (int leg = 0; leg < 2; leg++) begin
            for (int k = 1; k <= 1200; k++) begin
                drift = k > 1000 ? (leg == 0 ? hot : 0.0)
                      : leg == 0 ? hot * k / 1000.0 : hot * (1.0 - k / 1000.0);
                tick();
                if (band != last_band) begin
                    hops++;
                    last_band = band;
                end
            end
            leg_name = leg == 0 ? "hot" : "back";
            down_error = dut.control.pitch_down - true_pitch(band, band - 1, 240.0);
            up_error = dut.control.pitch_up - true_pitch(band, band + 1, 15.0);
            check($sformatf("%s: pitch down within 7 codes (%+0.1f, band %0d)", leg_name, down_error, band),
                  down_error >= -7.0 && down_error <= 7.0);
            check($sformatf("%s: pitch up within 7 codes (%+0.1f, band %0d)", leg_name, up_error, band),
                  up_error >= -7.0 && up_error <= 7.0);
        end
        check($sformatf("hops out and back (%0d)", hops), hops >= 4);
        check("no lost_lock", !lost_lock);
        check("locked at the end", lock);
        if (trace)
            $display("ramp saturated cycles %0d", saturated_cycles);
    endtask

    // the band a search from settle finds at N, as acquire starts
    // the band one cycle after acquire starts, once the output carries the last decision
    task automatic acquire_band(output int found);
        found = -1;
        for (int k = 0; k < 1000; k++) begin
            tick();
            if (state() == ACQUIRE) begin
                tick();
                found = band;
                break;
            end
        end
    endtask

    // from reset at N = 16, the reference stopped for 2 us in the middle of one search bit's window
    task automatic search_gap(input int search_bit, input int expected);
        int taken = -1;
        int settled = -1;
        int found = -1;
        logic acquiring = 1'b0;
        int lost = 0;
        real frequency = 0.0;
        string label;
        label = $sformatf("gap in bit %0d", search_bit);
        reset_all();
        start_full(16);

        // the window of bit b opens 21 + 68 (5 - b) cycles after the write
        tick(53 + 68 * (5 - search_bit));
        @(negedge ref_clk);
        ref_running = 1'b0;
        #2000000;
        ref_running = 1'b1;

        for (int k = 0; k < 1250; k++) begin
            tick();
            if (acquiring && found < 0)
                found = band;
            if (settled < 0 && state() == SETTLE)
                settled = k + 1;
            acquiring = state() == ACQUIRE;
            if (lock) begin
                taken = k + 1;
                break;
            end
        end
        check($sformatf("%s: back to settle within 16 cycles of the return (%0d)", label, settled),
              settled > 0 && settled <= 16);
        check($sformatf("%s: locked within 1250 cycles of the return (took %0d)", label, taken), taken > 0);
        check($sformatf("%s: no cal_fail", label), !cal_fail());
        check($sformatf("%s: search lands in band %0d, expected %0d", label, found, expected),
              found >= expected - 1 && found <= expected + 1);
        for (int k = 0; k < 200; k++) begin
            tick();
            lost += !lock;
            frequency += ring_frequency() / 200.0;
        end
        check($sformatf("%s: mean output %0.4f MHz within 0.1%% (%0d cycles unlocked)", label, frequency / 1e6, lost),
              frequency > 800e6 * 0.999 && frequency < 800e6 * 1.001);
    endtask

    // from lock, the ring sped up by about 1.5 band steps at a time, beyond what the fine code holds
    task automatic band_walk_hits();
        int taken;
        int walked_from;
        int dropped;
        real band_step;
        lock_here(16, taken);
        check($sformatf("locked (took %0d)", taken), taken > 0);
        tick(200);
        for (int hit = 1; hit <= 5; hit++) begin
            walked_from = band;
            band_step = band_frequency(band, 128.0) / band_frequency(band + 1, 128.0) - 1.0;
            scale *= 1.0 + 1.5 * band_step;
            dropped = 0;
            while (lock && dropped < 50) begin
                tick();
                dropped++;
            end
            wait_lock(1250 - dropped, taken);
            check($sformatf("hit %0d: locked again within 1250 cycles (took %0d)", hit, taken < 0 ? -1 : dropped + taken),
                  taken > 0);
            check($sformatf("hit %0d: band walked from %0d (now %0d)", hit, walked_from, band), band > walked_from);
            check($sformatf("hit %0d: no cal_fail", hit), !cal_fail());
            tick(200);
        end
    endtask

    // a ring at 0.45 of its table until cal_fail, then back at 1.0
    task automatic out_of_range(input logic [7:0] control, output int failed);
        reset_all();
        scale = 0.45;
        write_register(NDIV, 8'd16);
        write_register(CTRL, control);
        failed = -1;
        for (int k = 0; k < 3000; k++) begin
            tick();
            if (cal_fail()) begin
                failed = k + 1;
                break;
            end
        end
        scale = 1.0;
    endtask

    // the search's decisions beside the still counts, with the late edges of one sweep point
    task automatic probed_search(input int first, input int period);
        int decided [0:5];
        int still;
        int bit_index;
        logic [5:0] trial;
        logic [5:0] next_band;
        string label;
        string counts = "";
        string verdict;
        logic at_threshold;
        reset_all();
        probe_first = first;
        probe_period = period;
        still_counts.delete();
        probe_enabled = 1'b0;
        count_probe = 1'b1;
        label = $sformatf("second late edge %0d ns after the fall", (first + period) / 1000);
        start_full(16);
        band_trials.delete();
        band_trials.push_back(band);
        for (int k = 0; k < 1000 && state() != ACQUIRE; k++) begin
            tick();
            if (band != band_trials[$])
                band_trials.push_back(band);
        end
        tick(2);
        if (band != band_trials[$])
            band_trials.push_back(band);
        count_probe = 1'b0;
        tick();

        // a trial's lowest set bit is the bit on trial, and the next band shows whether it was kept
        foreach (decided[k])
            decided[k] = -1;
        for (int k = 0; k < band_trials.size(); k++) begin
            trial = band_trials[k];
            bit_index = -1;
            for (int b = 5; b >= 0; b--)
                if (trial[b])
                    bit_index = b;
            if (bit_index < 0)
                continue;
            if (k + 1 < band_trials.size()) begin
                next_band = band_trials[k + 1];
                decided[bit_index] = next_band[bit_index];
            end else if (bit_index == 0)
                decided[0] = 1;
        end

        at_threshold = still_counts.size() >= 6;
        foreach (still_counts[k]) begin
            counts = {counts, $sformatf(" %0d", still_counts[k])};
            if (k < 6 && still_counts[k] != 64)
                at_threshold = 1'b0;
        end
        check($sformatf("%s: still counts at the threshold of 64 (%s)", label, counts), at_threshold);
        for (int b = 5; b >= 0; b--) begin
            still = (5 - b < still_counts.size()) ? still_counts[5 - b] : -1;
            if (decided[b] == 1)
                verdict = "kept";
            else if (decided[b] == 0)
                verdict = "dropped";
            else
                verdict = "no decision seen";
            check($sformatf("%s, bit %0d: %s on a still count of %0d", label, b, verdict, still),
                  decided[b] >= 0 && still >= 0 && decided[b] == (still >= 64));
        end
    endtask

    // from lock at N, a drift out until the band hops and back until it hops back
    task automatic ramp_at(input int ratio, input real rate, input int hops = 1);
        int taken;
        int home;
        int turned;
        int low = 0;
        real direction;
        real lag_out = 0.0;
        real lag_back = 0.0;
        int out_cycles = 0;
        int back_cycles = 0;
        string label;
        label = $sformatf("N %0d, %0d hop%s", ratio, hops, hops == 1 ? "" : "s");
        lock_here(ratio, taken);
        check($sformatf("%s: locked (took %0d)", label, taken), taken > 0);
        home = band;
        saturated_cycles = 0;

        // toward the nearer hop, and 300 cycles on past the last hop
        direction = fine_code() >= 128 ? -1.0 : 1.0;
        for (int k = 0; k < 60000 * hops && (band - home) * (band - home) < hops * hops && !lost_lock; k++) begin
            drift += direction * rate;
            tick();
            low += !lock;
            lag_out += phase;
            out_cycles++;
        end
        turned = band;
        for (int k = 0; k < 300; k++) begin
            drift += direction * rate;
            tick();
            low += !lock;
            lag_out += phase;
            out_cycles++;
        end
        check($sformatf("%s: band hopped from %0d (to %0d)", label, home, turned),
              (turned - home) * (turned - home) == hops * hops);

        for (int k = 0; k < 90000 * hops && band != home && !lost_lock; k++) begin
            drift -= direction * rate;
            tick();
            low += !lock;
            lag_back += phase;
            back_cycles++;
        end
        check($sformatf("%s: band hopped back to %0d (now %0d)", label, home, band), band == home);
        for (int k = 0; k < 300; k++) begin
            drift -= direction * rate;
            tick();
            low += !lock;
            lag_back += phase;
            back_cycles++;
        end
        $display("ramp %s %s: %0d and %0d cycles, mean phase %+0.2f and %+0.2f steps", table_name, label,
                 out_cycles, back_cycles, lag_out / out_cycles / step, lag_back / back_cycles / step);
        check($sformatf("%s: lock kept (%0d cycles low)", label, low), low == 0);
        check($sformatf("%s: no lost_lock", label), !lost_lock);
        check($sformatf("%s: never saturated (%0d cycles)", label, saturated_cycles), saturated_cycles == 0);
    endtask

    // from reset at N, the reference's phase moved by jump a number of cycles into a calibration
    // state; the run ends at lock, at cal_fail or 1250 cycles after the jump, and is not taken when
    // the state has ended by then
    task automatic jump_in_state(input int ratio, input logic [3:0] jumped, input int delay, input real jump,
                                 output logic reached, output logic failed, output logic locked);
        reached = 1'b0;
        failed = 1'b0;
        locked = 1'b0;
        reset_all();
        start_full(ratio);
        for (int k = 0; k < 1500 && state() != jumped && !lock && !cal_fail(); k++)
            tick();
        if (state() != jumped)
            return;
        tick(delay);
        if (state() != jumped)
            return;
        reached = 1'b1;
        phase += jump;
        for (int k = 0; k < 1250 && !lock && !cal_fail(); k++)
            tick();
        failed = cal_fail();
        locked = lock;
    endtask

    // jumps of +-550 ps every spacing cycles from first to the state's end, at N = 16 and 8
    task automatic jump_sweep(input logic [3:0] jumped, input int first, input int spacing,
                              output int runs, output int failed_runs, output int unlocked_runs);
        logic reached;
        logic failed;
        logic locked;
        runs = 0;
        failed_runs = 0;
        unlocked_runs = 0;
        for (int ratio = 16; ratio >= 8; ratio -= 8)
            for (int sign = 1; sign >= -1; sign -= 2)
                for (int delay = first; delay < 400; delay += spacing) begin
                    jump_in_state(ratio, jumped, delay, sign * 550e-12, reached, failed, locked);
                    if (!reached)
                        break;
                    runs++;
                    failed_runs += failed;
                    unlocked_runs += !locked;
                    if (trace || $test$plusargs("jump_trace"))
                        $display("jump %s N %0d %+0d ps at %0d: cal_fail %0d lock %0d", table_name, ratio,
                                 sign * 550, delay, failed, locked);
                end
    endtask

    // the pitch state's first reading of each direction against the plant's pitch at the code it
    // was read at; K below 0 keeps the table's step
    task automatic first_readings(input real slope_factor, input real k_wanted);
        int preset_gain;
        int home = -1;
        int down_code = -1;
        int up_code = -1;
        int down_read = -1;
        int up_read = -1;
        int down_log = -1;
        int up_log = -1;
        real down_error = 0.0;
        real up_error = 0.0;
        logic reached = 1'b0;
        logic down_marked = 1'b0;
        logic up_marked = 1'b0;
        reset_all();
        lsb_factor = slope_factor;
        if (k_wanted > 0.0) begin
            step = home_lsb() * REFERENCE / k_wanted;
            preset_gain = $rtoi(8.0 / k_wanted + 0.5);
            write_register(GAIN, preset_gain[7:0]);
        end
        start_full(16);
        for (int k = 0; k < 1500 && !cal_fail() && state() != TRACK && (down_read < 0 || up_read < 0); k++) begin
            tick();
            // a reading is written a cycle after its direction is marked measured
            if (down_read < 0 && down_marked) begin
                down_read = dut.control.calibrate.nominal_down;
                down_error = down_read - true_pitch(home, home - 1, down_code);
            end
            if (up_read < 0 && up_marked) begin
                up_read = dut.control.calibrate.nominal_up;
                up_error = up_read - true_pitch(home, home + 1, up_code);
            end
            if (state() != PITCH)
                continue;
            reached = 1'b1;
            home = dut.control.calibrate.band_home;
            if (!down_marked && dut.control.calibrate.measured_down) begin
                down_marked = 1'b1;
                down_code = dut.integrator_code;
                down_log = dut.control.calibrate.segment_log;
            end
            if (!up_marked && dut.control.calibrate.measured_up) begin
                up_marked = 1'b1;
                up_code = dut.integrator_code;
                up_log = dut.control.calibrate.segment_log;
            end
        end
        check($sformatf("pitch state reached (cal_fail %0d, state %0d)", cal_fail(), state()), reached);
        check($sformatf("down read over a one-cycle segment (2^%0d cycles)", down_log), down_read >= 0 && down_log == 0);
        check($sformatf("first reading down %0d within 10 codes of the plant's at code %0d (%+0.1f)",
                        down_read, down_code, down_error),
              down_read >= 0 && down_error >= -10.0 && down_error <= 10.0);
        check($sformatf("up read over a one-cycle segment (2^%0d cycles)", up_log), up_read >= 0 && up_log == 0);
        check($sformatf("first reading up %0d within 10 codes of the plant's at code %0d (%+0.1f)",
                        up_read, up_code, up_error),
              up_read >= 0 && up_error >= -10.0 && up_error <= 10.0);
    endtask

    // the first hop over the pair across bit 5's carry (bands 31 and 32), from lock at code 128 of
    // band 33 or 30 with the ring ramped over two hops
    task automatic carry_hop(input logic downward);
        int carry = 31;
        int start;
        int ratio = 8;
        int taken;
        int last_band;
        int hops = 0;
        int lost = 0;
        int index;
        int from = -1;
        logic checked = 1'b0;
        int code_before = 0;
        int code_now = 0;
        real rate;
        real plant_pitch = 0.0;
        real error;
        string label;
        start = downward ? carry + 2 : carry - 1;
        rate = downward ? -3e-6 : 3e-6;
        for (int n = 9; n <= 16; n++)
            if ((n * 50e6 - band_frequency(start, 128.0)) ** 2 < (ratio * 50e6 - band_frequency(start, 128.0)) ** 2)
                ratio = n;
        label = $sformatf("from band %0d at N %0d", start, ratio);
        reset_all();
        scale = ratio * 50e6 / band_frequency(start, 128.0);
        start_full(ratio);
        wait_lock(1250, taken);
        check($sformatf("%s: locked in band %0d (took %0d)", label, band, taken), taken > 0 && band == start);
        last_band = band;
        saturated_cycles = 0;
        // the hop decides on the edge before the band moves, from the integrator of the cycle before
        for (int k = 0; k < 40000 && hops < 2 && !lost_lock; k++) begin
            code_before = code_now;
            code_now = dut.integrator_code;
            drift += rate;
            tick();
            lost += !lock;
            if (band != last_band) begin
                hops++;
                last_band = band;
                if (hops == 2) begin
                    checked = dut.control.track.hop_check;
                    from = code_before;
                    plant_pitch = downward ? true_pitch(carry + 1, carry, from) : true_pitch(carry, carry + 1, from);
                end
            end
        end
        check($sformatf("%s: two hops to band %0d (%0d, now %0d)", label, downward ? carry : carry + 1, hops, band),
              hops == 2 && band == (downward ? carry : carry + 1));
        check($sformatf("%s: hop over the carry checked as unmeasured", label), checked);
        for (int k = 0; k < 300; k++) begin
            drift += rate;
            tick();
            lost += !lock;
        end
        index = carry - dut.control.track.table_base;
        error = (index >= 0 && index <= 7) ? dut.control.track.pitch_table[index] - plant_pitch : 1e3;
        check($sformatf("%s: lock kept through the hops (%0d cycles low)", label, lost), lost == 0 && !lost_lock);
        check($sformatf("%s: never saturated (%0d cycles)", label, saturated_cycles), saturated_cycles == 0);
        check($sformatf("%s: carry pair measured by the hop", label),
              index >= 0 && index <= 7 && dut.control.track.pitch_measured[index]);
        check($sformatf("%s: refined pitch %0d within 10 codes of the plant's %0.1f at code %0d (%+0.1f)", label,
                        (index >= 0 && index <= 7) ? dut.control.track.pitch_table[index] : -1, plant_pitch, from, error),
              error >= -10.0 && error <= 10.0);
    endtask

    task automatic run_cases();
        int taken;
        int changes;
        int lost;
        int moved;
        int start_fine;
        int last_band;
        int saw_search;
        int preset_gain;
        real k_true;
        real k_found;
        real residual;
        int  row;
        logic [7:0] value;
        logic [7:0] status;
        logic [25:0] held;

        begin_case("preset entry into track from a 200 ps error");
        row = -1;
        foreach (entry_corners[index])
            if (entry_corners[index] == table_name)
                row = index;
        if (row < 0)
            $fatal(1, "logic_bench: no preset entry for table %s", table_name);
        foreach (entry_residuals[index])
            preset_entry(table_name, entry_bands[row], entry_steps[row], entry_lsbs[row], entry_gains[row],
                         entry_fines[row], entry_fractions[row], entry_residuals[index]);
        end_case();

        begin_case("lock from reset at 800 MHz");
        lock_from_reset(16);
        end_case();

        begin_case("lock from reset at 400 MHz");
        lock_from_reset(8);
        end_case();

        begin_case("target outside every band");
        reset_all();
        scale = 0.45;
        start_full(16);
        lost = 0;
        for (int k = 0; k < 3000; k++) begin
            tick();
            lost += lock;
        end
        check("cal_fail set", cal_fail());
        check($sformatf("lock never claimed (%0d cycles high)", lost), lost == 0);
        end_case();

        begin_case("N 16 to 8 and 8 to 16 in track");
        lock_here(16, taken);
        check("locked at 16", taken > 0);
        write_register(NDIV, 8'd8);
        tick();
        check("lock cleared by a new N", !lock);
        wait_lock(1400, taken);
        check($sformatf("locked at 8 (took %0d)", taken), taken > 0);
        tick(50);
        check("400 MHz", ring_frequency() > 399e6 && ring_frequency() < 401e6);
        write_register(NDIV, 8'd16);
        tick();
        check("lock cleared by a new N", !lock);
        wait_lock(1400, taken);
        check($sformatf("locked at 16 (took %0d)", taken), taken > 0);
        tick(50);
        check("800 MHz", ring_frequency() > 798e6 && ring_frequency() < 802e6);
        end_case();

        // LF4: the edge that takes an accepted ndiv write also clears lock, so no cycle shows
        // lock beside the new N
        begin_case("lock cleared on the edge that takes a new N");
        lock_here(16, taken);
        check("locked at 16", taken > 0);
        write_register(NDIV, 8'd8);
        check("N taken on the write's edge", dut.div_n == 5'd8);
        check("lock cleared on the same edge", !lock);
        wait_lock(1400, taken);
        check($sformatf("locked at 8 (took %0d)", taken), taken > 0);
        end_case();

        begin_case("N 16 to 8 during search");
        reset_all();
        start_full(16);
        tick(150);
        check("searching", state() == SEARCH);
        write_register(NDIV, 8'd8);
        wait_lock(1400, taken);
        check($sformatf("locked at 8 (took %0d)", taken), taken > 0);
        tick(50);
        check("400 MHz", ring_frequency() > 399e6 && ring_frequency() < 401e6);
        end_case();

        begin_case("N 8 to 16 during search");
        reset_all();
        start_full(8);
        tick(150);
        write_register(NDIV, 8'd16);
        wait_lock(1400, taken);
        check($sformatf("locked at 16 (took %0d)", taken), taken > 0);
        tick(50);
        check("800 MHz", ring_frequency() > 798e6 && ring_frequency() < 802e6);
        end_case();

        begin_case("stopped divided clock");
        lock_here(16, taken);
        check("locked", taken > 0);
        tick(20);
        start_fine = fine_code();
        div_running = 1'b0;
        // three cycles without an edge, two synchroniser stages and the lock flop
        tick(7);
        check("lock cleared within 7 cycles", !lock);
        check("lost_lock set", lost_lock);
        held = dut.filter.integrator;
        tick(25);
        moved = fine_code() - start_fine;
        check($sformatf("fine held while stopped (moved %0d)", moved), moved >= -2 && moved <= 2);
        check($sformatf("integrator held exactly while stopped (moved %0d 2^-18 codes)",
                        $signed({1'b0, dut.filter.integrator}) - $signed({1'b0, held})),
              dut.filter.integrator == held);
        check("no lock while stopped", !lock);
        div_running = 1'b1;
        wait_lock(800, taken);
        check($sformatf("locked again (took %0d)", taken), taken > 0);
        end_case();

        begin_case("stopped reference");
        lock_here(16, taken);
        check("locked", taken > 0);
        tick(20);
        @(negedge ref_clk);
        ref_running = 1'b0;
        #2000000;
        check("lock cleared by the watchdog", !lock);
        check("lost_lock set by the watchdog", lost_lock);
        phase = 3e-9;
        ref_running = 1'b1;
        wait_lock(800, taken);
        check($sformatf("locked again (took %0d)", taken), taken > 0);
        end_case();

        begin_case("small phase jump keeps lock");
        lock_here(16, taken);
        check("locked", taken > 0);
        tick(30);
        phase += 10.0 * step;
        lost = 0;
        for (int k = 0; k < 150; k++) begin
            tick();
            lost += !lock;
        end
        check($sformatf("lock kept (%0d cycles low)", lost), lost == 0);
        check("no lost_lock", !lost_lock);
        end_case();

        begin_case("large phase jump");
        lock_here(16, taken);
        check("locked", taken > 0);
        tick(30);
        phase += 5e-9;
        saw_search = 0;
        lost = 0;
        for (int k = 0; k < 10; k++) begin
            tick();
            lost += !lock;
        end
        check("lock cleared", lost > 0);
        check("lost_lock set", lost_lock);
        taken = -1;
        for (int k = 0; k < 800; k++) begin
            tick();
            saw_search += (state() == SEARCH || state() == SETTLE);
            if (lock) begin
                taken = k + 1;
                break;
            end
        end
        check($sformatf("locked again (took %0d)", taken), taken > 0);
        check("no new search", saw_search == 0);
        end_case();

        // LF1: a phase jump from reset through normalisation and through the pitch state, each run
        // stopped at lock or cal_fail
        begin_case("phase jump of 550 ps through normalisation");
        begin
            int runs;
            int failed_runs;
            int unlocked_runs;
            jump_sweep(NORMALISE, 2, 6, runs, failed_runs, unlocked_runs);
            check($sformatf("jumps taken in normalisation (%0d runs)", runs), runs >= 44);
            check($sformatf("no cal_fail (%0d of %0d runs)", failed_runs, runs), failed_runs == 0);
            check($sformatf("every run locked within 1250 cycles of the jump (%0d of %0d did not)", unlocked_runs, runs),
                  unlocked_runs == 0);
        end
        end_case();

        begin_case("phase jump of 550 ps through the pitch state");
        begin
            int runs;
            int failed_runs;
            int unlocked_runs;
            jump_sweep(PITCH, 1, 8, runs, failed_runs, unlocked_runs);
            check($sformatf("jumps taken in the pitch state (%0d runs)", runs), runs >= 12);
            check($sformatf("no cal_fail (%0d of %0d runs)", failed_runs, runs), failed_runs == 0);
            check($sformatf("every run locked within 1250 cycles of the jump (%0d of %0d did not)", unlocked_runs, runs),
                  unlocked_runs == 0);
        end
        end_case();

        // the drift may run long enough to cross band 0's whole fine range
        begin_case("railed fine code");
        reset_all();
        scale = 790e6 / band_frequency(0, 128.0);
        start_full(16);
        wait_lock(1400, taken);
        check($sformatf("locked in band 0 (took %0d, band %0d)", taken, band), taken > 0 && band == 0);
        // the fine code is read on the cycle before lost_lock, since acquire moves it on the next
        lost = 0;
        start_fine = fine_code();
        for (int k = 0; k < (band_high[0] / band_low[0] - 1.0) / 2e-6 && !lost_lock; k++) begin
            start_fine = fine_code();
            tick();
            drift -= 2e-6;
        end
        check("lost_lock after the rail", lost_lock);
        check("lock cleared", !lock);
        check($sformatf("fine at the rail when lock was lost (%0d)", start_fine), start_fine == 255);
        lost = 0;
        for (int k = 0; k < 500; k++) begin
            tick();
            lost += lock;
        end
        check("no lock claimed at the rail", lost == 0);
        end_case();

        // K = lsb T / step, with the gain preset 25 % off
        foreach (k_values[index]) begin
            k_true = k_values[index];
            residual = (index % 2 == 0) ? 3.0 : -3.0;
            begin_case($sformatf("normalisation at K = %0.2f with %0.0f codes of residual", k_true, residual));
            reset_all();
            step = home_lsb() * REFERENCE / k_true;
            preset_gain = $rtoi(8.0 / (k_true * 1.25) + 0.5);
            write_register(GAIN, preset_gain[7:0]);
            start_full(16);
            for (int k = 0; k < 1500 && state() != NORMALISE; k++)
                tick();
            check("normalisation reached", state() == NORMALISE);
            scale = scale * (1.0 - residual * home_lsb());
            saturated_cycles = 0;
            for (int k = 0; k < 800 && state() == NORMALISE; k++)
                tick();
            check($sformatf("never saturated (%0d cycles)", saturated_cycles), saturated_cycles == 0);
            check("no cal_fail", !cal_fail());
            read_register(GAIN, value);
            k_found = 8.0 / value;
            check($sformatf("K %0.4f within 10%% of %0.4f", k_found, k_true),
                  k_found > 0.9 * k_true && k_found < 1.1 * k_true);
            wait_lock(600, taken);
            check($sformatf("locked after normalisation (took %0d)", taken), taken > 0);
            end_case();
        end

        // K = 0.02 needs a gain register of 400, beyond its 255
        begin_case("normalisation with K out of range");
        reset_all();
        step = home_lsb() * REFERENCE / 0.02;
        write_register(GAIN, 8'd255);
        start_full(16);
        lost = 0;
        for (int k = 0; k < 2500; k++) begin
            tick();
            lost += lock;
        end
        check("cal_fail set", cal_fail());
        check($sformatf("lock never claimed (%0d cycles high)", lost), lost == 0);
        read_register(GAIN, value);
        check($sformatf("default gain kept (%0d)", value), value == 255);
        end_case();

        begin_case("first hop with the pitch 25% above nominal");
        reset_all();
        lsb_factor = 1.0 / 1.25;
        step = home_lsb() * REFERENCE / 0.128;
        write_register(GAIN, 8'd62);
        start_full(16);
        wait_lock(1400, taken);
        check($sformatf("locked (took %0d)", taken), taken > 0);
        last_band = band;
        saturated_cycles = 0;
        lost = 0;
        for (int k = 0; k < 12000 && band == last_band; k++) begin
            tick();
            drift -= 3e-6;
            lost += !lock;
        end
        check("band hopped", band != last_band);
        for (int k = 0; k < 300; k++) begin
            tick();
            lost += !lock;
        end
        check($sformatf("lock kept through the hop (%0d cycles low)", lost), lost == 0);
        check($sformatf("never saturated (%0d cycles)", saturated_cycles), saturated_cycles == 0);
        end_case();

        // the fine preset sits at the target, so acquire ends beside the window edge
        begin_case("recentre targets beside each window edge");
        foreach (recentre_codes[index]) begin
            int target;
            int expected_band;
            int recentred;
            int after;
            target = recentre_codes[index];
            reset_all();
            write_register(BAND, home_band[7:0]);
            write_register(FINE, target[7:0]);
            scale = 800e6 / band_frequency(home_band, target);
            write_register(NDIV, 8'd16);
            write_register(CTRL, 8'h1d);
            recentred = 0;
            after = 0;
            taken = -1;
            for (int k = 0; k < 1400; k++) begin
                tick();
                if (state() == RECENTRE)
                    recentred++;
                if (recentred != 0 && taps_now == 24)
                    after++;
                if (lock) begin
                    taken = k + 1;
                    break;
                end
            end
            expected_band = target < 32 ? home_band + 1 : target > 223 ? home_band - 1 : home_band;
            check($sformatf("locked with a target of %0d (took %0d)", target, taken), taken > 0);
            check($sformatf("band %0d for a target of %0d, expected %0d", band, target, expected_band),
                  band == expected_band);
            check($sformatf("recentre %s for a target of %0d (%0d cycles)",
                            expected_band == home_band ? "skipped" : "ran", target, recentred),
                  (expected_band == home_band) == (recentred == 0));
            check($sformatf("no saturation after the recentre (%0d cycles)", after), after == 0);
        end
        end_case();

        begin_case("temperature ramp with two hops");
        lock_here(16, taken);
        check("locked", taken > 0);
        last_band = band;
        changes = 0;
        lost = 0;
        saturated_cycles = 0;
        for (int k = 0; k < 20000; k++) begin
            tick();
            drift -= 3e-6;
            lost += !lock;
            if (band != last_band) begin
                changes++;
                last_band = band;
            end
        end
        check($sformatf("at least two hops (%0d)", changes), changes >= 2);
        check($sformatf("lock kept (%0d cycles low)", lost), lost == 0);
        check("no lost_lock", !lost_lock);
        check($sformatf("never saturated (%0d cycles)", saturated_cycles), saturated_cycles == 0);
        end_case();

        begin_case("detector frozen at 0 taps");
        frozen_detector(0, 1'b1);
        end_case();

        begin_case("detector frozen at 1 tap late");
        frozen_detector(1, 1'b1);
        end_case();

        begin_case("detector frozen at 12 taps late");
        frozen_detector(12, 1'b1);
        end_case();

        begin_case("detector frozen at the smallest early code");
        frozen_detector(1, 1'b0);
        end_case();

        begin_case("pitch with the ring scaled by 0.9825");
        pitch_case(0.9825, 1.0, 0.0, 1'b0, "pitch at its own code with the ring scaled by 0.9825");
        end_case();

        begin_case("pitch over 50 ring scales from 0.97 to 1.03");
        begin
            int outside = 0;
            int outside_own = 0;
            int inside_down = 0;
            int inside_up = 0;
            int saturated_runs = 0;
            int unreached = 0;
            real worst = 0.0;
            real worst_own = 0.0;
            for (int run = 0; run < 50; run++) begin
                real down_error;
                real up_error;
                real down_own;
                real up_own;
                int saturated;
                logic reached;
                logic down_inside;
                logic up_inside;
                pitch_run(0.97 + 0.06 * run / 49.0, 1.0, 0.0, down_error, up_error, saturated, reached,
                          down_own, up_own, down_inside, up_inside);
                unreached += !reached || cal_fail();
                saturated_runs += saturated != 0;
                down_error = down_error < 0.0 ? -down_error : down_error;
                up_error = up_error < 0.0 ? -up_error : up_error;
                down_own = down_inside ? (down_own < 0.0 ? -down_own : down_own) : 0.0;
                up_own = up_inside ? (up_own < 0.0 ? -up_own : up_own) : 0.0;
                inside_down += down_inside;
                inside_up += up_inside;
                outside += down_error > 7.0 || up_error > 7.0;
                outside_own += down_own > 7.0 || up_own > 7.0;
                worst = down_error > worst ? down_error : worst;
                worst = up_error > worst ? up_error : worst;
                worst_own = down_own > worst_own ? down_own : worst_own;
                worst_own = up_own > worst_own ? up_own : worst_own;
            end
            check($sformatf("every run reached track (%0d did not)", unreached), unreached == 0);
            check($sformatf("every pitch within 7 codes (%0d runs outside, worst %0.1f)", outside, worst), outside == 0);
            end_case();

            begin_case("pitch at its own code over 50 ring scales from 0.97 to 1.03");
            check($sformatf("every run reached track (%0d did not)", unreached), unreached == 0);
            check($sformatf("every pitch inside the rails within 7 codes at its own code (%0d runs outside, worst %0.1f)",
                            outside_own, worst_own), outside_own == 0);
            check($sformatf("at least 20 runs each way inside the rails (%0d down, %0d up)", inside_down, inside_up),
                  inside_down >= 20 && inside_up >= 20);
            check($sformatf("no saturation in the pitch state (%0d runs)", saturated_runs), saturated_runs == 0);
        end
        end_case();

        // K beyond the fast corner's, where a pitch error moves the phase most. The slope is scaled so
        // that the home band's mean pitch at its middle code lies 40 codes off the logic's nominal
        // pitch at N = 16 (87 codes)
        begin_case("pitch 40 codes above nominal at K = 0.45");
        pitch_case(1.0, home_pitch / 127.0, 0.45, 1'b1, "pitch at its own code 40 codes above nominal at K = 0.45");
        end_case();

        begin_case("pitch 40 codes below nominal at K = 0.45");
        pitch_case(1.0, home_pitch / 47.0, 0.45, 1'b1, "pitch at its own code 40 codes below nominal at K = 0.45");
        end_case();

        // PR2: the pitch state's first segments last one cycle, so their readings show a window a
        // cycle off. The slope is scaled as in the cases above
        begin_case("first pitch readings 40 codes above nominal");
        first_readings(home_pitch / 127.0, -1.0);
        end_case();

        begin_case("first pitch readings 40 codes below nominal");
        first_readings(home_pitch / 47.0, -1.0);
        end_case();

        begin_case("first pitch readings 40 codes above nominal at K = 0.45");
        first_readings(home_pitch / 127.0, 0.45);
        end_case();

        begin_case("first pitch readings 40 codes below nominal at K = 0.45");
        first_readings(home_pitch / 47.0, 0.45);
        end_case();

        begin_case("hop from fine 36 with the ring speeding up");
        hop_from_preset(36, 3e-6);
        end_case();

        begin_case("hop from fine 44 with the ring speeding up");
        hop_from_preset(44, 3e-6);
        end_case();

        begin_case("hop from fine 212 with the ring slowing down");
        hop_from_preset(212, -3e-6);
        end_case();

        begin_case("hop from fine 220 with the ring slowing down");
        hop_from_preset(220, -3e-6);
        end_case();

        // LF3: a loss while a hop over an unmeasured pair is timed, then a new acquisition; the
        // hop's pitch must not land in the table
        begin_case("loss before a hop is checked writes no pitch");
        begin
            int last_band;
            int pair;
            int index;
            int entry;
            int remaining;
            int left = -1;
            logic checked;
            logic was_measured;
            lock_here(16, taken);
            check($sformatf("locked (took %0d)", taken), taken > 0);
            last_band = band;
            for (int k = 0; k < 20000 && band == last_band && !lost_lock; k++) begin
                tick();
                drift -= 3e-6;
            end
            pair = band;
            index = pair - dut.control.track.table_base;
            checked = dut.control.track.hop_check;
            check($sformatf("band hopped from %0d to %0d", last_band, band), band == last_band - 1);
            check($sformatf("pair %0d held in the table (entry %0d)", pair, index), index >= 0 && index <= 7);
            if (index < 0 || index > 7)
                index = 0;
            entry = dut.control.track.pitch_table[index];
            was_measured = dut.control.track.pitch_measured[index];
            check("hop checked over an unmeasured pair", checked && !was_measured);
            tick(40);
            remaining = dut.control.track.hop_timer;
            check($sformatf("hop still timed 40 cycles on (%0d cycles left)", remaining), remaining > 0);
            frozen_taps = 24;
            frozen_late = 1'b1;
            frozen = 1'b1;
            for (int k = 0; k < 10 && left < 0; k++) begin
                tick();
                if (state() == ACQUIRE)
                    left = k + 1;
            end
            frozen = 1'b0;
            check($sformatf("saturation takes track to acquire (after %0d)", left), left > 0);
            wait_lock(1250, taken);
            check($sformatf("locked again (took %0d)", taken), taken > 0);
            tick(300);
            check($sformatf("pitch of pair %0d not written (%0d, was %0d)", pair, dut.control.track.pitch_table[index], entry),
                  dut.control.track.pitch_table[index] == entry);
            check($sformatf("pair %0d still unmeasured", pair), !dut.control.track.pitch_measured[index]);
        end
        end_case();

        // bit 5's carry lies 12 to 60 codes from the pairs of its parity beside it on every table
        begin_case("first hop over bit 5's carry going down");
        carry_hop(1'b1);
        end_case();

        begin_case("first hop over bit 5's carry going up");
        carry_hop(1'b0);
        end_case();

        begin_case("27 to 125 C in 20 us and back");
        temperature_ramp();
        end_case();

        begin_case("N 16 to 8 in track with skip_settle");
        begin
            int expected;
            int found;
            int waited;
            reset_all();
            write_register(NDIV, 8'd8);
            write_register(CTRL, 8'h05);
            acquire_band(expected);
            reset_all();
            write_register(NDIV, 8'd16);
            write_register(CTRL, 8'h05);
            wait_lock(1250, taken);
            check($sformatf("locked at 16 (took %0d)", taken), taken > 0);
            waited = -1;
            for (int k = 0; k < 1100; k++) begin
                tick();
                if (dut.count_enable) begin
                    waited = k;
                    break;
                end
            end
            check("cycle counter running in track", waited >= 0);
            tick(500);
            write_register(NDIV, 8'd8);
            acquire_band(found);
            check($sformatf("search lands in band %0d, expected %0d", found, expected),
                  found >= expected - 1 && found <= expected + 1);
            wait_lock(1250, taken);
            check($sformatf("locked at 8 (took %0d)", taken), taken > 0);
        end
        end_case();

        begin_case("bad register writes");
        lock_here(16, taken);
        check("locked", taken > 0);
        lost = 0;
        write_register(NDIV, 8'd7);
        lost += !lock || div_start;
        read_register(NDIV, value);
        read_register(STATUS, status);
        check("ndiv 7 refused", value == 16 && status[3]);
        write_register(NDIV, 8'd17);
        lost += !lock || div_start;
        read_register(NDIV, value);
        read_register(STATUS, status);
        check("ndiv 17 refused", value == 16 && status[3]);
        write_register(BW, 8'd13);
        lost += !lock || div_start;
        read_register(BW, value);
        read_register(STATUS, status);
        check("bw 13 refused", value == 8 && status[3]);
        write_register(BW, 8'd15);
        lost += !lock || div_start;
        read_register(BW, value);
        check("bw 15 refused", value == 8);
        write_register(LOCK_COUNT, 8'd0);
        lost += !lock || div_start;
        read_register(LOCK_COUNT, value);
        read_register(STATUS, status);
        check("lock_count 0 refused", value == 16 && status[3]);
        write_register(NDIV, 8'd16);
        lost += !lock || div_start;
        read_register(STATUS, status);
        check("an equal N clears the flag", !status[3]);
        tick(20);
        check($sformatf("lock and divider undisturbed (%0d cycles)", lost), lost == 0 && lock);
        end_case();
        begin_case("reference gap at every search bit");
        begin
            int expected;
            reset_all();
            start_full(16);
            acquire_band(expected);
            for (int search_bit = 5; search_bit >= 0; search_bit--)
                search_gap(search_bit, expected);
        end
        end_case();

        begin_case("five band-walk hits in a row");
        band_walk_hits();
        end_case();

        begin_case("auto_restart after cal_fail");
        begin
            int failed;
            out_of_range(8'h03, failed);
            check($sformatf("cal_fail with the ring at 0.45 (after %0d)", failed), failed > 0);
            wait_lock(2500, taken);
            check($sformatf("locked again within 2500 cycles (took %0d)", taken), taken > 0);
            check("no cal_fail", !cal_fail());
        end
        end_case();

        begin_case("cal_fail held without auto_restart");
        begin
            int failed;
            int cleared = 0;
            out_of_range(8'h01, failed);
            check($sformatf("cal_fail with the ring at 0.45 (after %0d)", failed), failed > 0);
            lost = 0;
            for (int k = 0; k < 3000; k++) begin
                tick();
                lost += lock;
                cleared += !cal_fail();
            end
            check($sformatf("cal_fail held 3000 cycles (%0d clear)", cleared), cleared == 0);
            check($sformatf("lock never claimed (%0d cycles high)", lost), lost == 0);
        end
        end_case();

        // LF2: K out of range ends normalisation in track with cal_fail, where a saturated detector
        // must still count as a loss
        begin_case("cal_fail in track keeps the loss checks");
        begin
            int entered = -1;
            int left = -1;
            int claimed = 0;
            reset_all();
            step = home_lsb() * REFERENCE / 0.02;
            write_register(GAIN, 8'd255);
            start_full(16);
            for (int k = 0; k < 2500 && entered < 0; k++) begin
                tick();
                claimed += lock && cal_fail();
                if (state() == TRACK && cal_fail())
                    entered = k + 1;
            end
            check($sformatf("track with cal_fail (after %0d)", entered), entered > 0);
            for (int k = 0; k < 50; k++) begin
                tick();
                claimed += lock && cal_fail();
            end
            check("still in track", state() == TRACK);
            frozen_taps = 24;
            frozen_late = 1'b1;
            frozen = 1'b1;
            for (int k = 0; k < 10 && left < 0; k++) begin
                tick();
                claimed += lock && cal_fail();
                if (state() == ACQUIRE)
                    left = k + 1;
            end
            frozen = 1'b0;
            check($sformatf("saturation takes track to acquire within 10 cycles (after %0d)", left), left > 0);
            for (int k = 0; k < 500; k++) begin
                tick();
                claimed += lock && cal_fail();
            end
            check("cal_fail held", cal_fail());
            check($sformatf("lock never claimed with cal_fail (%0d cycles high)", claimed), claimed == 0);
        end
        end_case();

        // with 10 steps rms, |e| <= 4 never holds for 16 cycles
        begin_case("acquisition bounded under a 10-step jitter");
        begin
            int started = -1;
            int failed = -1;
            reset_all();
            jitter = 10.0 * step;
            start_full(16);
            for (int k = 0; k < 1000; k++) begin
                tick();
                if (state() == ACQUIRE) begin
                    started = k + 1;
                    break;
                end
            end
            check($sformatf("acquire reached (after %0d)", started), started > 0);
            lost = 0;
            for (int k = 0; k < 2000; k++) begin
                tick();
                lost += lock;
                if (failed < 0 && cal_fail())
                    failed = k + 1;
            end
            check($sformatf("cal_fail within 2000 cycles of acquire's start (after %0d)", failed), failed > 0);
            check($sformatf("lock never claimed (%0d cycles high)", lost), lost == 0);
            jitter = 1e-12;
        end
        end_case();

        // the logic decides which settings it accepts
        begin_case("lock from reset at every accepted bw");
        for (int setting = 0; setting < 16; setting++) begin
            logic accepted;
            reset_all();
            write_register(BW, setting[7:0]);
            read_register(BW, value);
            read_register(STATUS, status);
            accepted = value == setting && !status[3];
            check($sformatf("bw %0d accepted, or refused with the flag and 8 kept (read %0d, flag %0d)",
                            setting, value, status[3]),
                  accepted || (value == 8 && status[3]));
            if (setting == 8)
                check("bw 8 accepted", accepted);
            if (accepted) begin
                lock_from_reset(16, setting);
                lock_from_reset(8, setting);
            end
        end
        end_case();

        // the ring pinned at N x 50 MHz counts exactly 64 in every window, and each fall of the
        // counter's enable is followed by edges as slow as the slowest trial band's (14 to 33 MHz)
        begin_case("search decisions on a still count with late divided edges");
        foreach (probe_firsts[index])
            probed_search(probe_firsts[index], probe_periods[index]);
        end_case();

        begin_case("lock time over N and ring scale");
        begin
            int worst = 0;
            int worst_ratio = 0;
            real worst_scale = 0.0;
            int late_runs = 0;
            int failed_runs = 0;
            int long_pitch = 0;
            int worst_pitch = 0;
            int pitch_cycles;
            for (int ratio = 8; ratio <= 16; ratio++)
                foreach (lock_scales[index]) begin
                    reset_all();
                    scale = lock_scales[index];
                    start_full(ratio);
                    taken = -1;
                    pitch_cycles = 0;
                    for (int k = 0; k < 1500; k++) begin
                        tick();
                        pitch_cycles += state() == PITCH;
                        if (lock) begin
                            taken = k + 1;
                            break;
                        end
                    end
                    if (taken < 0)
                        taken = 1501;
                    if (taken > worst) begin
                        worst = taken;
                        worst_ratio = ratio;
                        worst_scale = lock_scales[index];
                    end
                    late_runs += taken > 1000;
                    failed_runs += cal_fail();
                    long_pitch += pitch_cycles > 150;
                    worst_pitch = pitch_cycles > worst_pitch ? pitch_cycles : worst_pitch;
                end
            $display("lock time %s: worst %0d cycles at N %0d, scale %0.2f", table_name, worst, worst_ratio, worst_scale);
            check($sformatf("every lock within 1000 cycles (%0d of 27 runs later, worst %0d at N %0d, scale %0.2f)",
                            late_runs, worst, worst_ratio, worst_scale), late_runs == 0);
            check($sformatf("no cal_fail (%0d runs)", failed_runs), failed_runs == 0);
            check($sformatf("pitch state within 150 cycles (%0d runs longer, worst %0d)", long_pitch, worst_pitch),
                  long_pitch == 0);
        end
        end_case();

        // The ramp runs at 1e-6 a cycle, the fastest of 1, 2 and 3e-6 whose mean phase over a leg stays
        // within half the lock window on every table: at most 0.24, 0.09 and 0.43 TDC steps at tt, ss
        // and ff, against 0.68, 0.43 and 1.33 at 2e-6 and 1.31, 1.25 and 1.70 at 3e-6 (logic of commit
        // 2bc4ab0). 1e-6 a cycle is 5 %/ms, about 75 K/ms on the tt ring's 0.066 %/K, some four
        // orders of magnitude faster than a package heats.
        begin_case("ramp out and back at every N");
        for (int ratio = 8; ratio <= 16; ratio++)
            ramp_at(ratio, ramp_rate);
        end_case();

        // two hops each way cross a pair that the pitch state did not read, whose pitch before the
        // first hop over it is only an estimate (design review LR7)
        begin_case("ramp over two hops and back at N = 9, 12 and 16");
        ramp_at(9, ramp_rate, 2);
        ramp_at(12, ramp_rate, 2);
        ramp_at(16, ramp_rate, 2);
        end_case();
    endtask
