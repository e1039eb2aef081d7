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
        lsb = lsb_hz / 800e6;
        step = corner_step;
        drift = 0.0;
        phase = 0.0;
        ref_running = 1'b1;
        div_running = 1'b1;
        divider_restarts = 1'b1;
        ideal = fine + fraction / 256.0 + residual;
        scale = 800e6 / (band_frequency[19] * (1.0 + lsb * (ideal - 128.0)));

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
        tick(25);
        moved = fine_code() - start_fine;
        check($sformatf("fine held while stopped (moved %0d)", moved), moved >= -2 && moved <= 2);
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
        scale = 790e6 / band_frequency[0];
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
            step = lsb * REFERENCE / k_true;
            preset_gain = $rtoi(8.0 / (k_true * 1.25) + 0.5);
            write_register(GAIN, preset_gain[7:0]);
            start_full(16);
            for (int k = 0; k < 1500 && state() != NORMALISE; k++)
                tick();
            check("normalisation reached", state() == NORMALISE);
            scale = scale * (1.0 - residual * lsb);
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
        step = lsb * REFERENCE / 0.02;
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
        lsb = lsb_table / 1.25;
        step = lsb * REFERENCE / 0.128;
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

        begin_case("recentre targets beside each window edge");
        foreach (recentre_codes[index]) begin
            int target;
            int expected_band;
            target = recentre_codes[index];
            reset_all();
            write_register(BAND, 8'd19);
            write_register(FINE, 8'd128);
            scale = 800e6 / (band_frequency[19] * (1.0 + lsb * (target - 128)));
            write_register(NDIV, 8'd16);
            write_register(CTRL, 8'h1d);
            wait_lock(1400, taken);
            expected_band = target < 32 ? 20 : target > 223 ? 18 : 19;
            check($sformatf("locked with a target of %0d (took %0d)", target, taken), taken > 0);
            check($sformatf("band %0d for a target of %0d, expected %0d", band, target, expected_band),
                  band == expected_band);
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
