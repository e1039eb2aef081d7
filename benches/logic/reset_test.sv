`timescale 1ps/1ps

module reset_test;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        tdc_sign = 1'b0;
    logic [23:0] tdc_q = 24'd0;
    logic [2:0]  reg_addr = 3'd7;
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

    int unknowns = 0;
    int samples = 0;
    logic div_running = 1'b0;
    logic watching = 1'b0;
    logic outputs_unknown;

    euclase_logic dut (.*);

    always #10000 ref_clk = !ref_clk;

    initial begin
        #3000;
        forever #10000 if (div_running) div_clk = !div_clk;
    end

    // the reduction is X when any bit is X or Z
    assign outputs_unknown = (^{reg_rdata, band, fine_therm, fine_bin, div_n, div_start, lock, lost_lock}) === 1'bx;

    always @(negedge ref_clk)
        if (watching) begin
            samples++;
            if (outputs_unknown) begin
                unknowns++;
                $display("unknown output at %0t ps: rdata %b band %b therm %b bin %b n %b start %b lock %b lost %b",
                         $time, reg_rdata, band, fine_therm, fine_bin, div_n, div_start, lock, lost_lock);
            end
        end

    initial begin
        // every flop starts unknown; reset is asserted with no divided clock running
        #1000;
        rst_n = 1'b0;
        #1000;
        watching = 1'b1;
        repeat (4) @(posedge ref_clk);

        // released with the divided clock still stopped, then started
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        div_running = 1'b1;
        repeat (8) @(posedge ref_clk);

        // every register address read back, then a second reset while running
        for (int address = 0; address < 8; address++) begin
            reg_addr = address[2:0];
            @(negedge ref_clk);
        end
        reg_addr = 3'd7;
        #3000 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);

        // enabled from reset, the sequence runs into its search
        reg_addr = 3'd0;
        reg_wdata = 8'h01;
        reg_we = 1'b1;
        @(posedge ref_clk);
        #1000 reg_we = 1'b0;
        reg_addr = 3'd7;
        repeat (40) @(posedge ref_clk);

        if (samples < 70)
            $fatal(1, "reset_test: only %0d samples", samples);
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
