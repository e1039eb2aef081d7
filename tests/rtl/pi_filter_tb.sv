`timescale 1ps/1ps

module pi_filter_tb;

    import euclase_registers::*;

    localparam int PERIOD = 20000;

    // enable, skip_settle, skip_search, skip_norm, skip_acquire
    localparam logic [7:0] START_TRACK = 8'h9d;
    // enable, skip_search, skip_norm
    localparam logic [7:0] START_SETTLE = 8'h19;
    // enable, skip_settle, skip_search, skip_norm
    localparam logic [7:0] START_ACQUIRE = 8'h1d;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        tdc_sign = 1'b0;
    logic [23:0] tdc_q = 24'd0;
    logic [2:0]  reg_addr = 3'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic [5:0]  band;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic [4:0]  div_n;
    logic        div_start;
    logic        lock;
    logic        lost_lock;

    int passed = 0;
    int failed = 0;
    int pulses;
    real alpha_found;
    real rho_found;
    real phase;
    real phase_start;
    real ratio;
    real ideal;
    real ideal_integral;
    real ideal_taken;
    real ideal_next;
    int unknown_cycles = 0;
    logic watching = 1'b0;
    logic outputs_unknown;

    euclase_logic dut (.*);

    logic div_running = 1'b1;

    always #(PERIOD / 2) ref_clk = !ref_clk;

    // divided clock at the reference rate, its edges 3 ns after the reference's
    initial begin
        #3000;
        forever #(PERIOD / 2) div_clk = div_running ? !div_clk : div_clk;
    end

    // $isunknown misreads some concatenations in Icarus, so the reduction is used
    assign outputs_unknown = (^{reg_rdata, band, fine_therm, fine_bin, div_n, div_start, lock, lost_lock}) === 1'bx;

    always @(negedge ref_clk)
        if (watching && outputs_unknown)
            unknown_cycles++;

    function automatic logic [7:0] fine_code();
        int units = 0;
        for (int k = 0; k < 15; k++)
            units += fine_therm[k];
        return {units[3:0], fine_bin};
    endfunction

    task automatic check(input string name, input int got, input int expected);
        if (got == expected)
            passed++;
        else begin
            failed++;
            $display("FAIL %s: got %0d, expected %0d at %0t ps", name, got, expected, $time);
        end
    endtask

    task automatic check_fine(input string name, input int expected);
        check(name, fine_code(), expected);
        check({name, " therm"}, fine_therm, (1 << (expected >> 4)) - 1);
    endtask

    // returns 2 ns after a rising edge
    task automatic tick();
        @(posedge ref_clk);
        #2000;
    endtask

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        tick();
        reg_we = 1'b0;
    endtask

    task automatic check_register(input string name, input logic [2:0] address, input int expected);
        reg_addr = address;
        #1;
        check(name, reg_rdata, expected);
    endtask

    task automatic check_status(input string name, input int bit_index, input int expected);
        reg_addr = STATUS;
        #1;
        check(name, reg_rdata[bit_index], expected);
    endtask

    task automatic check_state(input string name, input logic [3:0] expected);
        reg_addr = STATUS;
        #1;
        check(name, reg_rdata[7:4], expected);
    endtask

    // thermometer from the TDC, captured on the next falling edge and registered on the rising edge
    // after it, so the filter takes it on the second tick and the first tick still shows the word before
    task automatic set_error(input logic late, input int taps);
        tdc_sign = late;
        tdc_q = (24'd1 << taps) - 24'd1;
    endtask

    // preset entry into track; the words of the divider restart edge and the three after it are
    // discarded, so the first word taken is the one set before the entry. A preset beside a rail
    // starts in the end band on that side, where the hop armed on entry cannot move it
    task automatic start_preset(input int preset);
        write_register(BAND, preset >= 224 ? 8'd0 : preset < 32 ? 8'd63 : 8'd32);
        write_register(FINE, preset[7:0]);
        write_register(CTRL, 8'h00);
        write_register(CTRL, START_TRACK);
        pulses = 0;
        for (int k = 0; k < 5; k++) begin
            tick();
            pulses += div_start;
            check_fine("fine held after start", preset);
        end
        check("div_start pulses", pulses, 1);
        check_state("state track", TRACK);
    endtask

    // preset entry ended by one cycle within the lock window, which leaves the integrator at the
    // preset, so the cases after it see tracking gains; that cycle counts toward lock
    task automatic start_track(input int preset);
        logic sign;
        logic [23:0] word;
        sign = tdc_sign;
        word = tdc_q;
        set_error(sign, 1);
        start_preset(preset);
        tdc_sign = sign;
        tdc_q = word;
        tick();
    endtask

    // TDC word for a phase error in steps: the first code holds from zero to one step
    task automatic set_phase(input real steps);
        real size;
        int count;
        size = steps < 0.0 ? -steps : steps;
        count = $rtoi(size);
        if (real'(count) < size)
            count++;
        if (count < 1)
            count = 1;
        if (count > 24)
            count = 24;
        set_error(steps >= 0.0, count);
    endtask

    task automatic run_cycles(input string name, input int count, input int expected);
        for (int k = 0; k < count; k++) begin
            tick();
            check_fine(name, expected);
        end
    endtask

    // start in acquire from a preset, past the discarded TDC results
    task automatic start_acquire(input int preset);
        write_register(FINE, preset[7:0]);
        write_register(CTRL, 8'h00);
        write_register(CTRL, START_ACQUIRE);
        repeat (5) tick();
        check_state("state acquire", ACQUIRE);
    endtask

    // error magnitude in half steps from a count of taps, alternating in sign to stay off the rails
    task automatic alternate(input int taps, input int count);
        for (int k = 0; k < count; k++) begin
            set_error(k[0], taps);
            tick();
        end
    endtask

    // alpha and rho per half step from the response to a held error of m half steps
    task automatic measure_gains(input int bw, input logic acquiring, output real alpha, output real rho);
        int gain_value;
        int taps_used;
        int m;
        int cycles;
        int first;
        int last;
        int turned;
        real alpha_unit;
        real rho_unit;

        alpha_unit = 0.006875 * (2.0 ** ((bw - 8) / 4.0)) * (acquiring ? 2.0 : 1.0);
        rho_unit = 0.055 * 0.055 / 48.0 * (2.0 ** ((bw - 8) / 2.0)) * (acquiring ? 4.0 : 1.0);
        gain_value = $rtoi(40.0 / (45.0 * alpha_unit));
        if (gain_value > 255)
            gain_value = 255;
        taps_used = 23;
        m = 2 * taps_used - 1;
        cycles = $rtoi(20.0 / (rho_unit * gain_value * m)) + 2;

        write_register(BW, bw[7:0]);
        write_register(GAIN, gain_value[7:0]);
        set_error(1'b1, taps_used);
        if (acquiring)
            start_acquire(60);
        else
            start_track(60);
        tick();
        first = fine_code();
        repeat (cycles - 2) tick();
        set_error(1'b0, taps_used);
        tick();
        last = fine_code();
        tick();
        turned = fine_code();

        rho = real'(last - first) / real'((cycles - 1) * m) / gain_value;
        alpha = (real'(last - turned) - rho * gain_value * m) / real'(2 * m) / gain_value;
        alpha = alpha / alpha_unit;
        rho = rho / rho_unit;
    endtask

    task automatic check_near(input string name, input real got, input real expected, input real tolerance);
        if (got >= expected * (1.0 - tolerance) && got <= expected * (1.0 + tolerance))
            passed++;
        else begin
            failed++;
            $display("FAIL %s: got %0.4f, expected %0.4f within %0.0f%% at %0t ps", name, got, expected,
                     100.0 * tolerance, $time);
        end
    endtask

    initial begin
        // reset
        repeat (2) @(posedge ref_clk);
        #2000;
        check("outputs known in reset", outputs_unknown, 0);
        watching = 1'b1;
        rst_n = 1'b1;
        tick();
        tick();

        check_register("ctrl reset", CTRL, 8'h00);
        check_register("ndiv reset", NDIV, 16);
        check_register("bw reset", BW, 8);
        check_register("lock_count reset", LOCK_COUNT, 16);
        check_register("band reset", BAND, 32);
        check_register("fine reset", FINE, 128);
        check_register("gain reset", GAIN, 8'h35);
        check_register("status reset", STATUS, 0);
        check("band output", band, 32);
        check("div_n output", div_n, 16);
        check_fine("fine output", 128);
        check("fine_bin output", fine_bin, 0);

        // divider ratio
        write_register(NDIV, 8'd20);
        check("ndiv 20 refused", div_n, 16);
        check_status("ndiv_error set", 3, 1);
        write_register(NDIV, 8'd12);
        check("ndiv 12 taken", div_n, 12);
        check_status("ndiv_error cleared", 3, 0);
        write_register(NDIV, 8'd7);
        check("ndiv 7 refused", div_n, 12);
        write_register(NDIV, 8'd16);

        // enable alone runs the whole sequence from settle
        write_register(CTRL, 8'h01);
        pulses = 0;
        for (int k = 0; k < 6; k++) begin
            tick();
            pulses += div_start;
        end
        check("div_start pulses on enable", pulses, 1);
        check_state("settle after enable", SETTLE);
        repeat (15) tick();
        check_state("search after 20 cycles", SEARCH);
        check_status("no cal_fail while searching", 2, 0);
        write_register(CTRL, 8'h00);
        tick();
        check_state("idle when disabled", IDLE);

        // refused settings keep the old value and raise the error flag
        write_register(BW, 8'd13);
        check_register("bw 13 refused", BW, 8);
        check_status("bw 13 flagged", 3, 1);
        write_register(BW, 8'd11);
        check_register("bw 11 taken", BW, 11);
        check_status("flag cleared by bw 11", 3, 0);
        // the gains follow bw a cycle later: (379 x 53 + 8) / 2^4 in Q3.11 and (187 x 53 + 2) / 2^2 in Q0.18
        check("alpha a cycle after bw", dut.alpha, 745);
        tick();
        check("alpha at bw 11", dut.alpha, 1255);
        check("rho at bw 11", dut.rho, 2478);
        write_register(BW, 8'd12);
        check_register("bw 12 refused", BW, 11);
        check_status("bw 12 flagged", 3, 1);
        write_register(BW, 8'd15);
        check_register("bw 15 refused", BW, 11);
        write_register(BW, 8'd3);
        check_register("bw 3 refused", BW, 11);
        check_status("bw 3 flagged", 3, 1);
        write_register(BW, 8'd4);
        check_register("bw 4 taken", BW, 4);
        write_register(BW, 8'd0);
        check_register("bw 0 refused", BW, 4);
        write_register(BW, 8'd8);
        write_register(LOCK_COUNT, 8'd0);
        check_register("lock_count 0 refused", LOCK_COUNT, 16);
        check_status("lock_count 0 flagged", 3, 1);
        write_register(LOCK_COUNT, 8'd1);
        check_register("lock_count 1 taken", LOCK_COUNT, 1);
        check_status("flag cleared by lock_count 1", 3, 0);

        // idle follows the presets; a fraction of one half rounds up
        write_register(BAND, 8'd23);
        write_register(FINE, 8'd46);
        write_register(FRACTION, 8'd128);
        repeat (2) tick();
        check("band follows its preset when idle", band, 23);
        check_fine("fine follows its preset and fraction when idle", 47);
        write_register(FINE, 8'd46);
        repeat (2) tick();
        check_fine("a fine write clears the fraction", 46);
        write_register(BAND, 8'd32);

        // three taps, e = +5 half steps: alpha 745/2048 and rho 875/262144 at gain 0x35, bw 8
        write_register(LOCK_COUNT, 8'd4);
        set_error(1'b1, 3);
        start_track(128);
        // 128 + 4375 n / 2^18 + 3725 / 2^11 rounds to 130 until n = 41
        run_cycles("step +5", 40, 130);
        tdc_q = 24'b1011;
        run_cycles("step +5", 1, 131);
        run_cycles("step +5 with a bubble", 1, 131);

        // sign: e = -5 lowers the code, 128 + 42 x 4375 / 2^18 - 3725 / 2^11 = 126.88
        set_error(1'b0, 3);
        run_cycles("step +5 with a bubble", 1, 131);
        run_cycles("step -5", 1, 127);
        check("no lock outside the window", lock, 0);

        // lock after four cycles with |e| = 1
        set_error(1'b1, 0);
        run_cycles("step -5", 1, 127);
        run_cycles("lock approach", 3, 129);
        check("no lock before count", lock, 0);
        run_cycles("lock approach", 1, 129);
        check("lock after count", lock, 1);

        // saturation: e = +47 four times loses lock and returns to acquire, 128.70 + 41125 n / 2^18
        // + 35015 / 2^11 = 145.96 to 146.43
        set_error(1'b1, 24);
        run_cycles("lock approach", 1, 129);
        run_cycles("saturated 1", 2, 146);
        run_cycles("saturated 3", 1, 146);
        check("lock held while saturating", lock, 1);
        run_cycles("saturated 4", 1, 146);
        check("lock cleared on saturation", lock, 0);
        check("lost_lock on saturation", lost_lock, 1);
        check_state("acquire after saturation", ACQUIRE);
        // acquisition gains 745/1024 and 875/65536, the integral doubled again on a saturated word:
        // 129.33 + 329000 / 2^18 + 70030 / 2^11 = 164.78, where 4 rho alone would give 164.15
        run_cycles("acquire gains", 1, 165);

        // a preset entry pulls in at twice alpha with the integrator held: 128 + 7450 / 2^11 = 131.64,
        // where tracking gains would give 130; integrating would add only 4375 / 2^18 a cycle, which
        // the integrator check sees
        set_error(1'b1, 3);
        start_preset(128);
        run_cycles("pull-in at e = +5", 8, 132);
        check("integrator held in the pull-in", dut.filter.integrator, 128 << 18);

        // the first cycle within the window still pulls in: 128 + 1490 / 2^11 = 128.73
        set_error(1'b1, 1);
        run_cycles("pull-in at e = +5", 1, 132);
        run_cycles("last pull-in cycle", 1, 129);
        check("integrator held in the last pull-in cycle", dut.filter.integrator, 128 << 18);

        // then tracking from the preset: 128 + 875 / 2^18 + 745 / 2^11 = 128.37
        run_cycles("track after the pull-in", 1, 128);
        check("integrator runs after the pull-in", dut.filter.integrator, (128 << 18) + 875);

        // no second pull-in: 128.007 + 4375 n / 2^18 + 3725 / 2^11 rounds to 130 until n = 41
        set_error(1'b1, 3);
        run_cycles("track after the pull-in", 1, 128);
        run_cycles("no second pull-in", 8, 130);

        // the pull-in ends after 16 cycles outside the window: 128 + 4375 / 2^18 + 3725 / 2^11 = 129.84
        set_error(1'b1, 3);
        start_preset(128);
        run_cycles("pull-in for 16 cycles", 16, 132);
        run_cycles("track after 16 cycles of pull-in", 1, 130);

        // a divided clock lost while idle gives no loss on the preset entry, since the divider restarts
        write_register(CTRL, 8'h00);
        div_running = 1'b0;
        repeat (6) tick();
        write_register(FINE, 8'd128);
        div_running = 1'b1;
        write_register(CTRL, START_TRACK);
        for (int k = 0; k < 7; k++) begin
            tick();
            check_state("track kept after a lost divided clock", TRACK);
        end
        check("no lost_lock after a lost divided clock", lost_lock, 0);
        run_cycles("pull-in after a lost divided clock", 2, 132);

        // clamp at 255 and integrator held at the rail, which it reaches on the seventh cycle from a
        // preset of 254; with the pull-in's code, fifteen codes at the rail stay short of a rail loss
        set_error(1'b1, 23);
        start_track(254);
        check("lost_lock cleared by start", lost_lock, 0);
        run_cycles("clamp 255", 13, 255);
        check("fine_bin at 255", fine_bin, 15);
        set_error(1'b0, 23);
        run_cycles("clamp 255", 1, 255);
        // 255 - 39375 / 2^18 - 33525 / 2^11 = 238.48, a wound-up integrator gives 240
        run_cycles("leaving 255", 1, 238);
        check("fine_bin at 238", fine_bin, 14);

        // clamp at 0
        set_error(1'b0, 23);
        start_track(1);
        run_cycles("clamp 0", 13, 0);
        set_error(1'b1, 23);
        run_cycles("clamp 0", 1, 0);
        // 39375 / 2^18 + 33525 / 2^11 = 16.52, a wound-up integrator gives 15
        run_cycles("leaving 0", 1, 17);
        check("fine_bin at 17", fine_bin, 1);

        // rail for sixteen cycles after lock
        set_error(1'b1, 0);
        start_track(253);
        run_cycles("near the rail", 4, 253);
        check("lock near the rail", lock, 1);
        set_error(1'b1, 23);
        run_cycles("near the rail", 1, 253);
        run_cycles("at the rail", 16, 255);
        check("lock kept for 15 rail cycles", lock, 1);
        run_cycles("at the rail", 1, 255);
        check("lock cleared at the rail", lock, 0);
        check("lost_lock at the rail", lost_lock, 1);
        check_state("acquire after the rail", ACQUIRE);

        // settle and acquire: 20 cycles, then 16 cycles with |e| <= 8
        write_register(FINE, 8'd128);
        write_register(CTRL, 8'h00);
        set_error(1'b1, 3);
        write_register(CTRL, START_SETTLE);
        tick();
        check_state("settle", SETTLE);
        run_cycles("fine held in settle", 19, 128);
        check_state("settle for 20 cycles", SETTLE);
        tick();
        check_state("acquire after settle", ACQUIRE);
        repeat (15) tick();
        check_state("acquire for 15 cycles", ACQUIRE);
        tick();
        check_state("pitch state after 16 near cycles, since skip_norm leaves the pitch unmeasured", PITCH);

        // open loop holds the preset
        write_register(FINE, 8'd100);
        write_register(CTRL, 8'h00);
        write_register(CTRL, START_TRACK | 8'h40);
        set_error(1'b1, 20);
        run_cycles("open loop", 10, 100);
        check("no lock in open loop", lock, 0);

        // a new N while locked restarts the divider and the sequence; an equal or refused N does not
        write_register(LOCK_COUNT, 8'd4);
        set_error(1'b1, 0);
        start_track(128);
        repeat (6) tick();
        check("locked before new N", lock, 1);
        write_register(NDIV, 8'd12);
        check("new N taken", div_n, 12);
        pulses = div_start;
        tick();
        pulses += div_start;
        check("new N clears lock", lock, 0);
        repeat (2) begin
            tick();
            pulses += div_start;
        end
        check("new N restarts the divider once", pulses, 1);
        repeat (8) tick();
        check("locked again after new N", lock, 1);
        write_register(NDIV, 8'd12);
        write_register(NDIV, 8'd20);
        pulses = 0;
        repeat (3) begin
            tick();
            pulses += div_start;
        end
        check("equal or refused N keeps the divider", pulses, 0);
        check("equal or refused N keeps lock", lock, 1);
        write_register(NDIV, 8'd16);


        // track without lock for 256 cycles fails calibration, and lock is never claimed after it
        write_register(LOCK_COUNT, 8'd4);
        start_track(128);
        alternate(3, 250);
        check_status("no cal_fail after 250 cycles without lock", 2, 0);
        alternate(3, 8);
        check_status("cal_fail after 256 cycles without lock", 2, 1);
        alternate(1, 10);
        check("no lock after cal_fail", lock, 0);
        // the loss checks still run: four saturated words in a row return to acquire
        alternate(24, 5);
        check_state("saturation after cal_fail returns to acquire", ACQUIRE);

        // a preset entry into track takes the fraction: 100.75 shows 101, 100.25 shows 100
        write_register(FINE, 8'd100);
        write_register(FRACTION, 8'd192);
        write_register(CTRL, 8'h00);
        write_register(CTRL, START_TRACK);
        repeat (2) tick();
        check_fine("preset 100.75 in track", 101);
        check("integrator holds the fraction", dut.filter.integrator[17:10], 192);
        write_register(FINE, 8'd100);
        write_register(FRACTION, 8'd64);
        write_register(CTRL, 8'h00);
        write_register(CTRL, START_TRACK);
        repeat (2) tick();
        check_fine("preset 100.25 in track", 100);
        check("integrator holds the fraction", dut.filter.integrator[17:10], 64);
        write_register(FINE, 8'd128);

        // lock window edge: two taps (1.5 steps) lock, three (2.5 steps) never do
        write_register(LOCK_COUNT, 8'd4);
        set_error(1'b1, 3);
        start_preset(128);
        alternate(2, 4);
        check("no lock before count at 1.5 steps", lock, 0);
        alternate(2, 1);
        check("lock at 1.5 steps", lock, 1);
        start_preset(128);
        alternate(3, 20);
        check("no lock at 2.5 steps", lock, 0);

        // an error outside the window restarts the lock count
        start_preset(128);
        alternate(1, 3);
        alternate(3, 1);
        alternate(1, 4);
        check("lock count restarted by one miss", lock, 0);
        alternate(1, 1);
        check("lock after four in a row", lock, 1);

        // saturation must last four cycles in a row
        start_track(128);
        alternate(24, 3);
        alternate(10, 1);
        alternate(24, 3);
        alternate(10, 1);
        check_state("three saturated, one not, three saturated", TRACK);
        alternate(24, 5);
        check_state("four saturated in a row", ACQUIRE);

        // a rail must last sixteen cycles in a row; the detector sees each code a cycle after it is
        // driven, and the words for the one code off the rail are set a cycle ahead
        set_error(1'b1, 23);
        start_track(252);
        run_cycles("rail", 14, 255);
        set_error(1'b0, 23);
        run_cycles("rail", 1, 255);
        set_error(1'b1, 23);
        tick();
        run_cycles("rail again", 16, 255);
        check_state("fifteen at the rail, one off, fifteen at the rail", TRACK);
        run_cycles("rail again", 1, 255);
        check_state("sixteen at the rail in a row", ACQUIRE);

        // acquire leaves after sixteen cycles in a row within 4 steps, never at 4.5 steps
        start_acquire(128);
        alternate(4, 15);
        alternate(5, 1);
        alternate(4, 16);
        check_state("acquire count restarted by one miss", ACQUIRE);
        alternate(4, 1);
        check_state("pitch state after sixteen within 3.5 steps", PITCH);
        start_acquire(128);
        alternate(5, 40);
        check_state("acquire held at 4.5 steps", ACQUIRE);

        // alpha and rho at every accepted bw against 0.006875 G 2^((bw - 8)/4) and 0.055^2/48 G 2^((bw - 8)/2)
        for (int bw = 4; bw <= 11; bw++) begin
            measure_gains(bw, 1'b0, alpha_found, rho_found);
            check_near($sformatf("alpha at bw %0d", bw), alpha_found, 1.0, 0.1);
            check_near($sformatf("rho at bw %0d", bw), rho_found, 1.0, 0.1);
        end
        measure_gains(8, 1'b1, alpha_found, rho_found);
        check_near("acquisition alpha at bw 8", alpha_found, 1.0, 0.1);
        check_near("acquisition rho at bw 8", rho_found, 1.0, 0.1);
        write_register(BW, 8'd8);

        // phase decay against a plant of K = 0.125 codes a cycle per LSB with gain 8 / K
        write_register(GAIN, 8'd64);
        write_register(LOCK_COUNT, 8'd16);
        // the ideal loop moves the phase by g e and the integral of (g^2 / 12) e, with g = 0.11, and e
        // lags the phase by a cycle, since each word reaches the filter on the second tick
        phase = 20.0;
        ideal = 20.0;
        ideal_taken = 20.0;
        ideal_integral = 0.0;
        set_phase(phase);
        start_track(128);
        phase_start = phase;
        for (int k = 0; k < 10; k++) begin
            tick();
            phase -= 0.125 * (fine_code() - 128);
            set_phase(phase);
            ideal_integral += 0.11 * 0.11 / 12.0 * ideal_taken;
            ideal_next = ideal - 0.11 * ideal_taken - ideal_integral;
            ideal_taken = ideal;
            ideal = ideal_next;
        end
        ratio = (phase / phase_start) ** 0.1;
        check_near("phase decay a cycle", ratio, (ideal / phase_start) ** 0.1, 0.01);
        check_near("decay near 1 - 0.11 before the integral", ratio, 1.0 - 0.11, 0.04);
        write_register(GAIN, 8'h35);

        check("outputs never unknown", unknown_cycles, 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pi_filter_tb failed");
        $finish;
    end

endmodule
