`timescale 1ps/1ps

module decode_tb;

    localparam int PERIOD = 20000;

    logic        ref_clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        tdc_sign = 1'b0;
    logic [23:0] tdc_q = 24'd0;
    logic        late;
    logic [4:0]  taps;
    logic [5:0]  magnitude;
    logic        saturated;
    logic signed [7:0] error;
    logic signed [7:0] error_negated;
    logic signed [7:0] filter_error;
    logic signed [7:0] filter_error_negated;

    int passed = 0;
    int failed = 0;

    tdc_capture dut (.*);

    always #(PERIOD / 2) ref_clk = !ref_clk;

    task automatic check(input string name, input int got, input int expected);
        if (got == expected)
            passed++;
        else begin
            failed++;
            $display("FAIL %s: got %0d, expected %0d at %0t ps", name, got, expected, $time);
        end
    endtask

    // the code is presented after the rising edge, captured on the falling one and read out on
    // the next rising one
    task automatic capture(input logic sign, input logic [23:0] code);
        @(posedge ref_clk);
        #1000;
        tdc_sign = sign;
        tdc_q = code;
        repeat (2) @(posedge ref_clk);
        #1000;
    endtask

    initial begin
        repeat (2) @(posedge ref_clk);
        reset_n = 1'b1;

        // every code in both signs: e = sign (taps - 1/2), zero taps read as one
        for (int sign = 0; sign < 2; sign++)
            for (int count = 0; count <= 24; count++) begin
                capture(sign[0], (24'd1 << count) - 24'd1);
                check($sformatf("taps %0d sign %0d", count, sign), taps, count);
                check($sformatf("magnitude %0d sign %0d", count, sign), magnitude,
                      count == 0 ? 1 : 2 * count - 1);
                check($sformatf("late %0d sign %0d", count, sign), late, sign);
                check($sformatf("saturated %0d sign %0d", count, sign), saturated, count == 24);
                check($sformatf("error %0d sign %0d", count, sign), error,
                      (sign ? 1 : -1) * (count == 0 ? 1 : 2 * count - 1));
                check($sformatf("negated error %0d sign %0d", count, sign), error_negated, -error);
                check($sformatf("filter error %0d sign %0d", count, sign), filter_error, error);
                check($sformatf("negated filter error %0d sign %0d", count, sign), filter_error_negated, -error);
            end

        // the boundaries the filter, lock window and acquire exit use, in half steps
        capture(1'b0, 24'h000000);
        check("no taps is half a step", magnitude, 1);
        capture(1'b1, 24'h000001);
        check("one tap is half a step", magnitude, 1);
        capture(1'b1, 24'h000003);
        check("two taps are 1.5 steps", magnitude, 3);
        capture(1'b1, 24'h000007);
        check("three taps are 2.5 steps", magnitude, 5);
        capture(1'b0, 24'h00000f);
        check("four taps are 3.5 steps", magnitude, 7);
        capture(1'b0, 24'h00001f);
        check("five taps are 4.5 steps", magnitude, 9);
        capture(1'b1, 24'h7fffff);
        check("23 taps are 22.5 steps", magnitude, 45);
        check("23 taps not saturated", saturated, 0);
        capture(1'b1, 24'hffffff);
        check("24 taps are 23.5 steps", magnitude, 47);

        // a bubble costs one code at most
        capture(1'b1, 24'b1011);
        check("bubble read by count", taps, 3);
        capture(1'b1, 24'b0101);
        check("bubble at the first tap", magnitude, 3);

        // the word is taken on the falling edge and handed to its readers on the next rising one
        @(posedge ref_clk);
        #1000;
        tdc_q = 24'h000fff;
        @(negedge ref_clk);
        #1;
        check("not read out on the falling edge", taps, 2);
        tdc_q = 24'h000003;
        @(posedge ref_clk);
        #1;
        check("read out on the next rising edge", taps, 12);
        tdc_q = 24'h00003f;
        @(negedge ref_clk);
        #1;
        check("held through the falling edge", taps, 12);
        @(posedge ref_clk);
        #1;
        check("the falling edge's word on the rising one", taps, 6);

        // reset reads no taps
        reset_n = 1'b0;
        #1;
        check("reset taps", taps, 0);
        check("reset magnitude", magnitude, 1);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "decode_tb failed");
        $finish;
    end

endmodule
