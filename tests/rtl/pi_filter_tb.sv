`timescale 1ps/1ps

module pi_filter_tb;

    import euclase_registers::*;

    localparam int PERIOD = 20000;

    // enable, skip_settle, skip_search, skip_norm, skip_acquire
    localparam logic [7:0] START_TRACK = 8'h9d;
    // enable, skip_search, skip_norm
    localparam logic [7:0] START_SETTLE = 8'h19;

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
    int unknown_cycles = 0;
    logic watching = 1'b0;
    logic outputs_unknown;

    euclase_logic dut (.*);

    always #(PERIOD / 2) ref_clk = !ref_clk;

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

    // thermometer from the TDC, captured on the next falling edge
    task automatic set_error(input logic late, input int taps);
        tdc_sign = late;
        tdc_q = (24'd1 << taps) - 24'd1;
    endtask

    // start in track from a preset; three TDC results are discarded after the divider restart
    task automatic start_track(input int preset);
        write_register(FINE, preset[7:0]);
        write_register(CTRL, 8'h00);
        write_register(CTRL, START_TRACK);
        pulses = 0;
        for (int k = 0; k < 4; k++) begin
            tick();
            pulses += div_start;
            check_fine("fine held after start", preset);
        end
        check("div_start pulses", pulses, 1);
        check_state("state track", TRACK);
    endtask

    task automatic run_cycles(input string name, input int count, input int expected);
        for (int k = 0; k < count; k++) begin
            tick();
            check_fine(name, expected);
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

        // calibration not built: enable alone fails and stays idle
        write_register(CTRL, 8'h01);
        pulses = 0;
        for (int k = 0; k < 6; k++) begin
            tick();
            pulses += div_start;
        end
        check("div_start pulses on enable", pulses, 1);
        check_status("cal_fail", 2, 1);
        check_state("idle after cal_fail", IDLE);
        check("no lock after cal_fail", lock, 0);

        // step of e = +7: alpha 434/1024 and rho 593/65536 at gain 0x35, bw 8
        write_register(LOCK_COUNT, 8'd4);
        set_error(1'b1, 3);
        start_track(128);
        // 2^16 (128 + 4151 n / 2^16 + 3038 / 2^10) + 2^15, integer part 131 until n = 9
        run_cycles("step +7", 8, 131);
        tdc_q = 24'b1011;
        run_cycles("step +7 with a bubble", 1, 132);

        // sign: e = -7 lowers the code
        set_error(1'b0, 3);
        run_cycles("step -7", 1, 126);
        check("no lock outside the window", lock, 0);

        // lock after four cycles with |e| = 1
        set_error(1'b1, 0);
        run_cycles("lock approach", 3, 129);
        check("no lock before count", lock, 0);
        run_cycles("lock approach", 1, 129);
        check("lock after count", lock, 1);

        // saturation: e = +49 four times loses lock and returns to acquire
        set_error(1'b1, 24);
        run_cycles("saturated 1", 2, 150);
        run_cycles("saturated 3", 1, 151);
        check("lock held while saturating", lock, 1);
        run_cycles("saturated 4", 1, 151);
        check("lock cleared on saturation", lock, 0);
        check("lost_lock on saturation", lost_lock, 1);
        check_state("acquire after saturation", ACQUIRE);
        // acquisition gains 868/1024 and 2372/65536
        run_cycles("acquire gains", 1, 174);

        // clamp at 255 and integrator held at the rail
        set_error(1'b1, 23);
        start_track(250);
        check("lost_lock cleared by start", lost_lock, 0);
        run_cycles("clamp 255", 14, 255);
        check("fine_bin at 255", fine_bin, 15);
        set_error(1'b0, 23);
        // 255 - 27871 / 2^16 - 20398 / 2^10 = 235.16, a wound-up integrator gives 236
        run_cycles("leaving 255", 1, 235);
        check("fine_bin at 235", fine_bin, 11);

        // clamp at 0
        set_error(1'b0, 23);
        start_track(5);
        run_cycles("clamp 0", 14, 0);
        set_error(1'b1, 23);
        // 27871 / 2^16 + 20398 / 2^10 = 20.35, a wound-up integrator gives 19
        run_cycles("leaving 0", 1, 20);
        check("fine_bin at 20", fine_bin, 4);

        // rail for sixteen cycles after lock
        set_error(1'b1, 0);
        start_track(253);
        run_cycles("near the rail", 4, 253);
        check("lock near the rail", lock, 1);
        set_error(1'b1, 23);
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
        check_state("track after 16 near cycles", TRACK);

        // open loop holds the preset
        write_register(FINE, 8'd100);
        write_register(CTRL, 8'h00);
        write_register(CTRL, START_TRACK | 8'h40);
        set_error(1'b1, 20);
        run_cycles("open loop", 10, 100);
        check("no lock in open loop", lock, 0);

        // a new N while locked restarts the divider and the sequence; an equal or refused N does not
        write_register(LOCK_COUNT, 8'd4);
        start_track(128);
        set_error(1'b1, 0);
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

        check("outputs never unknown", unknown_cycles, 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pi_filter_tb failed");
        $finish;
    end

endmodule
