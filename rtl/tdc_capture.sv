`timescale 1ps/1ps

module tdc_capture (
    input  logic              ref_clk,
    input  logic              reset_n,
    input  logic              tdc_sign,
    input  logic [23:0]       tdc_q,
    output logic              late,
    output logic [4:0]        taps,
    output logic [5:0]        magnitude,
    output logic              saturated,
    output logic signed [7:0] error,
    output logic signed [7:0] error_negated,
    output logic signed [7:0] filter_error,
    output logic signed [7:0] filter_error_negated
);

    logic [2:0]  captured [0:3];
    logic        captured_late;
    logic [4:0]  ones;
    logic [4:0]  steps;

    function automatic logic [2:0] group_ones(input logic [5:0] bits);
        return ({1'b0, bits[0]} + {1'b0, bits[1]} + {1'b0, bits[2]})
               + ({1'b0, bits[3]} + {1'b0, bits[4]} + {1'b0, bits[5]});
    endfunction

    // the sense-amp flops settle just after the rising edge, so the word is captured on the falling
    // one as the ones of each group of six taps, and the groups are summed in the half cycle after
    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            for (int k = 0; k < 4; k++)
                captured[k] <= 3'd0;
            captured_late <= 1'b0;
        end else begin
            for (int k = 0; k < 4; k++)
                captured[k] <= group_ones(tdc_q[6 * k +: 6]);
            captured_late <= tdc_sign;
        end

    // ones count, so a bubble costs one code at most
    assign ones = (5'(captured[0]) + 5'(captured[1])) + (5'(captured[2]) + 5'(captured[3]));

    // every reader takes the word from the rising edge, so none has a half-cycle path
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            taps <= 5'd0;
            late <= 1'b0;
            magnitude <= 6'd1;
            saturated <= 1'b0;
        end else begin
            taps <= ones;
            late <= captured_late;
            // mid-rise |e| = taps - 1/2 in half steps; the first code is wide, so no taps reads as one
            magnitude <= (ones == 5'd0) ? 6'd1 : {ones, 1'b0} - 6'd1;
            saturated <= (ones == 5'd24);
        end

    // e = sign (2 steps + 1) in half steps, with no taps read as one step; the error is odd, so its
    // negation is a complement of the steps
    assign steps = (ones == 5'd0) ? 5'd0 : ones - 5'd1;

    // the filter has its own pair, and calibration's correction takes the negated error, so that
    // the multipliers and the control blocks each load their own flops. The filter's pair resets
    // to the opposite sign of the control's only to keep synthesis from merging the two, and the
    // filter reads it only while the loop runs, long after reset
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            error <= -8'sd1;
            error_negated <= 8'sd1;
            filter_error <= 8'sd1;
            filter_error_negated <= -8'sd1;
        end else begin
            error <= {{2{!captured_late}}, steps ^ {5{!captured_late}}, 1'b1};
            error_negated <= {{2{captured_late}}, steps ^ {5{captured_late}}, 1'b1};
            filter_error <= {{2{!captured_late}}, steps ^ {5{!captured_late}}, 1'b1};
            filter_error_negated <= {{2{captured_late}}, steps ^ {5{captured_late}}, 1'b1};
        end

endmodule
