    // locked from reset at N, within the 25 us limit, held for 200 cycles
    task automatic lock_from_reset(input int ratio);
        int taken;
        int lost = 0;
        real frequency = 0.0;
        reset_all();
        start_full(ratio);
        wait_lock(1250, taken);
        check($sformatf("locked within 1250 cycles (took %0d)", taken), taken > 0);
        check("no cal_fail", !cal_fail());
        saturated_cycles = 0;
        for (int k = 0; k < 200; k++) begin
            tick();
            lost += !lock;
            frequency += ring_frequency() / 200.0;
        end
        check($sformatf("lock held 200 cycles (%0d low)", lost), lost == 0);
        check("no saturation in lock", saturated_cycles == 0);
        check($sformatf("mean output %0.4f MHz within 0.1%%", frequency / 1e6),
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
    task automatic preset_entry(input string corner, input real corner_step, input real lsb_hz,
                                input int gain, input int fine, input int fraction, input real residual);
        real ideal;
        real worst = 0.0;
        int  low = 0;
        lsb_factor = lsb_hz / 800e6 * band_frequency(19, 128.0) / band_slope(19);
        step = corner_step;
        drift = 0.0;
        phase = 0.0;
        ref_running = 1'b1;
        div_running = 1'b1;
        divider_restarts = 1'b1;
        ideal = fine + fraction / 256.0 + residual;
        scale = 800e6 / band_frequency(19, ideal);

        ref_half = 2500;
        rst_n = 1'b0;
        tick();
        rst_n = 1'b1;
        tick(2);
        write_register(BAND, 8'd19);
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
    task automatic pitch_run(input real ring_scale, input real slope_factor, input real k_wanted,
                             output real down_error, output real up_error, output int saturated,
                             output logic reached);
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
        saturated = pitch_saturated;
        if (trace || $test$plusargs("pitch_trace"))
            $display("pitch scale %0.4f lsb x%0.3f band %0d code %0.0f down %0d (%+0.1f) up %0d (%+0.1f) saturated %0d",
                     ring_scale, slope_factor, home, code, dut.control.pitch_down, down_error,
                     dut.control.pitch_up, up_error, saturated);
    endtask

    // a step 40 codes off P0 at K = 0.45 saturates the line once by design and is taken again
    // with a shifted move, so such a case judges the pitch and the first hop instead
    task automatic pitch_case(input real ring_scale, input real slope_factor, input real k_wanted,
                              input logic saturation_allowed);
        real down_error;
        real up_error;
        int saturated;
        int taken;
        logic reached;
        pitch_run(ring_scale, slope_factor, k_wanted, down_error, up_error, saturated, reached);
        check("track reached without cal_fail", reached && !cal_fail());
        check($sformatf("pitch down within 7 codes (%+0.1f)", down_error), down_error >= -7.0 && down_error <= 7.0);
        check($sformatf("pitch up within 7 codes (%+0.1f)", up_error), up_error >= -7.0 && up_error <= 7.0);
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
        write_register(BAND, 8'd19);
        write_register(FINE, target[7:0]);
        scale = 800e6 / band_frequency(19, target);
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
        check($sformatf("band hopped from %0d (now %0d)", last_band, band), band != last_band);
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
    task automatic searched_band(output int found);
        found = -1;
        for (int k = 0; k < 1000; k++) begin
            tick();
            if (state() == ACQUIRE) begin
                found = band;
                break;
            end
        end
    endtask

    task automatic run_second_cases();
        begin_case("lock from reset at 800 MHz");
        lock_from_reset(16);
        end_case();

        begin_case("lock from reset at 400 MHz");
        lock_from_reset(8);
        end_case();

        begin_case("27 to 125 C in 20 us and back");
        temperature_ramp();
        end_case();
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
        logic [7:0] value;
        logic [7:0] status;
        logic [25:0] held;

        // step, LSB, gain and fine preset of the transistor loop bench at each corner
        begin_case("preset entry into track from a 200 ps error");
        foreach (entry_residuals[index]) begin
            preset_entry("tt", 30.0e-12, 210.3e3, 46, 126, 54, entry_residuals[index]);
            preset_entry("ss", 32.73e-12, 196.8e3, 53, 148, 113, entry_residuals[index]);
            preset_entry("ff", 21.18e-12, 225.0e3, 30, 120, 59, entry_residuals[index]);
        end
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

        begin_case("railed fine code");
        reset_all();
        scale = 790e6 / band_frequency(0, 128.0);
        start_full(16);
        wait_lock(1400, taken);
        check($sformatf("locked in band 0 (took %0d, band %0d)", taken, band), taken > 0 && band == 0);
        lost = 0;
        for (int k = 0; k < 8000 && !lost_lock; k++) begin
            tick();
            drift -= 2e-6;
        end
        check("lost_lock after the rail", lost_lock);
        check("lock cleared", !lock);
        check($sformatf("fine at the rail (%0d)", fine_code()), fine_code() == 255);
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
            write_register(BAND, 8'd19);
            write_register(FINE, target[7:0]);
            scale = 800e6 / band_frequency(19, target);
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
            expected_band = target < 32 ? 20 : target > 223 ? 18 : 19;
            check($sformatf("locked with a target of %0d (took %0d)", target, taken), taken > 0);
            check($sformatf("band %0d for a target of %0d, expected %0d", band, target, expected_band),
                  band == expected_band);
            check($sformatf("recentre %s for a target of %0d (%0d cycles)",
                            expected_band == 19 ? "skipped" : "ran", target, recentred),
                  (expected_band == 19) == (recentred == 0));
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
        pitch_case(0.9825, 1.0, 0.0, 1'b0);
        end_case();

        begin_case("pitch over 50 ring scales from 0.97 to 1.03");
        begin
            int outside = 0;
            int saturated_runs = 0;
            int unreached = 0;
            real worst = 0.0;
            for (int run = 0; run < 50; run++) begin
                real down_error;
                real up_error;
                int saturated;
                logic reached;
                pitch_run(0.97 + 0.06 * run / 49.0, 1.0, 0.0, down_error, up_error, saturated, reached);
                unreached += !reached || cal_fail();
                saturated_runs += saturated != 0;
                if (down_error < 0.0)
                    down_error = -down_error;
                if (up_error < 0.0)
                    up_error = -up_error;
                outside += down_error > 7.0 || up_error > 7.0;
                worst = down_error > worst ? down_error : worst;
                worst = up_error > worst ? up_error : worst;
            end
            check($sformatf("every run reached track (%0d did not)", unreached), unreached == 0);
            check($sformatf("every pitch within 7 codes (%0d runs outside, worst %0.1f)", outside, worst), outside == 0);
            check($sformatf("no saturation in the pitch state (%0d runs)", saturated_runs), saturated_runs == 0);
        end
        end_case();

        // K of the fast corner, where a pitch error moves the phase most. The slope is scaled so
        // that the home band's mean pitch at its middle code lies 40 codes off P0 (144).
        begin_case("pitch 40 codes above nominal at K = 0.45");
        pitch_case(1.0, home_pitch / 184.0, 0.45, 1'b1);
        end_case();

        begin_case("pitch 40 codes below nominal at K = 0.45");
        pitch_case(1.0, home_pitch / 104.0, 0.45, 1'b1);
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
            searched_band(expected);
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
            searched_band(found);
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
    endtask
