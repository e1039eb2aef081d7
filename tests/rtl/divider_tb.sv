`timescale 1ps/1ps

module divider_tb;

    localparam int PERIOD = 20000;

    logic        clock = 1'b0;
    logic        reset_n = 1'b0;
    logic        start = 1'b0;
    logic        short = 1'b0;
    logic [19:0] dividend = 20'd0;
    logic [15:0] divisor = 16'd1;
    logic        busy;
    logic        done;
    logic [19:0] quotient;

    int passed = 0;
    int failed = 0;
    int seed = 7;

    serial_divider dut (.*);

    always #(PERIOD / 2) clock = !clock;

    task automatic check(input string name, input longint got, input longint expected);
        if (got == expected)
            passed++;
        else begin
            failed++;
            $display("FAIL %s: got %0d, expected %0d at %0t ps", name, got, expected, $time);
        end
    endtask

    // one division from its start pulse, with the cycles to done
    task automatic divide(input logic [19:0] top, input logic [15:0] bottom, input logic fast,
                          output logic [19:0] result, output int cycles);
        @(posedge clock);
        #1000;
        dividend = top;
        divisor = bottom;
        short = fast;
        start = 1'b1;
        @(posedge clock);
        #1000;
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 20) begin
            @(posedge clock);
            #1000;
            cycles++;
        end
        result = quotient;
    endtask

    initial begin
        logic [19:0] result;
        int cycles;
        logic [19:0] top;
        logic [15:0] bottom;
        #3000;
        reset_n = 1'b1;

        // known answers, and five cycles a full quotient
        divide(20'd1000, 16'd7, 1'b0, result, cycles);
        check("1000 / 7", result, 142);
        check("cycles of a full division", cycles, 5);
        divide(20'hfffff, 16'd1, 1'b0, result, cycles);
        check("all ones / 1", result, 20'hfffff);
        divide(20'd65535, 16'd65535, 1'b0, result, cycles);
        check("65535 / 65535", result, 1);
        divide(20'd12, 16'd13, 1'b0, result, cycles);
        check("12 / 13", result, 0);
        divide(20'd99, 16'd0, 1'b0, result, cycles);
        check("a zero divisor reads all ones", result, 20'hfffff);

        // the short division takes three cycles and reads all ones past twelve bits
        divide(20'd800 * 20'd300 + 20'd17, 16'd300, 1'b1, result, cycles);
        check("short 240017 / 300", result, 800);
        check("cycles of a short division", cycles, 3);
        divide(20'd4095 * 20'd200, 16'd200, 1'b1, result, cycles);
        check("short at its top", result, 4095);
        divide(20'd4096 * 20'd200, 16'd200, 1'b1, result, cycles);
        check("short past twelve bits", result, 20'hfffff);

        // random operands against the language's division, in both modes
        for (int k = 0; k < 200; k++) begin
            top = 20'($urandom(seed) % 1048576);
            bottom = 16'($urandom(seed) % 65535 + 1);
            seed = seed + 1;
            divide(top, bottom, 1'b0, result, cycles);
            check($sformatf("%0d / %0d", top, bottom), result, top / bottom);
            divide(top, bottom, 1'b1, result, cycles);
            check($sformatf("short %0d / %0d", top, bottom), result, (top / bottom > 4095) ? 20'hfffff : top / bottom);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "divider_tb failed");
        $finish;
    end

endmodule
