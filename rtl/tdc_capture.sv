`timescale 1ps/1ps

module tdc_capture (
    input  logic              ref_clk,
    input  logic              reset_n,
    input  logic              tdc_sign,
    input  logic [23:0]       tdc_q,
    output logic              late,
    output logic [4:0]        taps,
    output logic [5:0]        magnitude,
    output logic              saturated
);

    logic [4:0] ones;

    // ones count, so a bubble costs one code at most
    always_comb begin
        ones = 5'd0;
        for (int k = 0; k < 24; k++)
            ones = ones + {4'd0, tdc_q[k]};
    end

    // the sense-amp flops settle just after the rising edge
    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            taps <= 5'd0;
            late <= 1'b0;
        end else begin
            taps <= ones;
            late <= tdc_sign;
        end

    assign saturated = (taps == 5'd24);

    // mid-rise |e| = taps - 1/2 in half steps; the first code is wide, so no taps reads as one
    assign magnitude = (taps == 5'd0) ? 6'd1 : {taps, 1'b0} - 6'd1;

endmodule
