`timescale 1ps/1ps

module loop_gain (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [3:0]  bandwidth,
    input  logic [7:0]  gain,
    output logic [13:0] alpha,
    output logic signed [14:0] alpha_negated,
    output logic [16:0] rho,
    output logic [21:0] blend,
    output logic [22:0] blend_acquire,
    output logic [23:0] blend_slew
);

    logic [1:0]  quarter;
    logic [1:0]  octave;
    logic [8:0]  alpha_mantissa;
    logic [8:0]  rho_mantissa;
    logic [16:0] alpha_product;
    logic [16:0] rho_product;
    logic [16:0] alpha_half;
    logic [27:0] alpha_sum;
    logic [27:0] alpha_carry;
    logic [27:0] rho_sum;
    logic [27:0] rho_carry;
    logic [56:0] alpha_shifted;
    logic [56:0] rho_shifted;
    logic [21:0] blend_next;
    logic [22:0] blend_acquire_next;
    logic [23:0] blend_slew_next;
    logic [16:0] rho_half;
    logic [16:0] alpha_rounded;
    logic [16:0] rho_rounded;

    // one full-adder level
    function automatic logic [71:0] compress(input logic [35:0] a, input logic [35:0] b, input logic [35:0] c);
        logic [35:0] majority;
        majority = (a & b) | (a & c) | (b & c);
        return {a ^ b ^ c, majority[34:0], 1'b0};
    endfunction

    // a mantissa times the gain plus a half below bit 6, as two rows
    function automatic logic [55:0] product_rows(input logic [8:0] mantissa, input logic [7:0] factor,
                                                 input logic [16:0] half);
        logic [8:0][35:0] rows;
        logic [71:0]      level [0:6];
        for (int i = 0; i < 9; i++)
            rows[i] = mantissa[i] ? {28'd0, factor} << i : 36'd0;
        rows[6] = rows[6] | {19'd0, half};
        level[0] = compress(rows[0], rows[1], rows[2]);
        level[1] = compress(rows[3], rows[4], rows[5]);
        level[2] = compress(rows[6], rows[7], rows[8]);
        level[3] = compress(level[0][71:36], level[0][35:0], level[1][71:36]);
        level[4] = compress(level[1][35:0], level[2][71:36], level[2][35:0]);
        level[5] = compress(level[3][71:36], level[3][35:0], level[4][71:36]);
        level[6] = compress(level[5][71:36], level[5][35:0], level[4][35:0]);
        return {level[6][63:36], level[6][27:0]};
    endfunction

    // the carry out of the low bits that a shift of two rows drops
    function automatic logic dropped_carry(input logic [27:0] a, input logic [27:0] b, input int bits);
        logic [27:0] mask;
        mask = (28'd1 << bits) - 28'd1;
        return 1'(((a & mask) + (b & mask)) >> bits);
    endfunction

    function automatic logic [35:0] sum_five(input logic [35:0] a, input logic [35:0] b, input logic [35:0] c,
                                            input logic [35:0] d, input logic [35:0] e);
        logic [71:0] first;
        logic [71:0] second;
        logic [71:0] third;
        first = compress(a, b, c);
        second = compress(first[71:36], first[35:0], d);
        third = compress(second[71:36], second[35:0], e);
        return third[71:36] + third[35:0];
    endfunction

    // bandwidth = 4 octave + quarter scales the loop gain by 2^(octave - 2 + quarter/4)
    assign octave = bandwidth[3:2];
    assign quarter = bandwidth[1:0];

    // alpha mantissa 0.055 * 2^(quarter/4) in Q0.12, rho mantissa 0.055^2/6 * 2^(quarter/2) in Q0.17,
    // a loop gain of 0.11 a cycle at bw 8 for three cycles of delay
    always_comb
        case (quarter)
            2'd0: begin
                alpha_mantissa = 9'd225;
                rho_mantissa = 9'd66;
            end
            2'd1: begin
                alpha_mantissa = 9'd268;
                rho_mantissa = 9'd93;
            end
            2'd2: begin
                alpha_mantissa = 9'd319;
                rho_mantissa = 9'd132;
            end
            default: begin
                alpha_mantissa = 9'd379;
                rho_mantissa = 9'd187;
            end
        endcase

    // octave shift with rounding, alpha to Q3.11 and rho to Q0.18; the half is added in the
    // product's own carry-save sum
    always_comb
        case (octave)
            2'd0: begin
                alpha_half = 17'd32;
                rho_half = 17'd32;
            end
            2'd1: begin
                alpha_half = 17'd16;
                rho_half = 17'd8;
            end
            2'd2: begin
                alpha_half = 17'd8;
                rho_half = 17'd2;
            end
            default: begin
                alpha_half = 17'd4;
                rho_half = 17'd0;
            end
        endcase

    // the products in carry-save form, wide enough that their two rows never wrap, and summed for
    // the alpha and rho outputs; the blends add the rows shifted, with the carry out of the bits
    // the shift drops, so they take one carry chain after the products' rows
    assign {alpha_sum, alpha_carry} = product_rows(alpha_mantissa, gain, alpha_half);
    assign {rho_sum, rho_carry} = product_rows(rho_mantissa, gain, rho_half);
    assign alpha_product = 17'(alpha_sum + alpha_carry);
    assign rho_product = 17'(rho_sum + rho_carry);

    always_comb
        case (octave)
            2'd0: begin
                alpha_rounded = alpha_product >> 6;
                rho_rounded = rho_product >> 6;
                alpha_shifted = {alpha_sum >> 6, alpha_carry >> 6, dropped_carry(alpha_sum, alpha_carry, 6)};
                rho_shifted = {rho_sum >> 6, rho_carry >> 6, dropped_carry(rho_sum, rho_carry, 6)};
            end
            2'd1: begin
                alpha_rounded = alpha_product >> 5;
                rho_rounded = rho_product >> 4;
                alpha_shifted = {alpha_sum >> 5, alpha_carry >> 5, dropped_carry(alpha_sum, alpha_carry, 5)};
                rho_shifted = {rho_sum >> 4, rho_carry >> 4, dropped_carry(rho_sum, rho_carry, 4)};
            end
            2'd2: begin
                alpha_rounded = alpha_product >> 4;
                rho_rounded = rho_product >> 2;
                alpha_shifted = {alpha_sum >> 4, alpha_carry >> 4, dropped_carry(alpha_sum, alpha_carry, 4)};
                rho_shifted = {rho_sum >> 2, rho_carry >> 2, dropped_carry(rho_sum, rho_carry, 2)};
            end
            default: begin
                alpha_rounded = alpha_product >> 3;
                rho_rounded = rho_product;
                alpha_shifted = {alpha_sum >> 3, alpha_carry >> 3, dropped_carry(alpha_sum, alpha_carry, 3)};
                rho_shifted = {rho_sum, rho_carry, 1'b0};
            end
        endcase

    assign blend_next = 22'(sum_five({alpha_shifted[56:29], 7'd0} | {34'd0, rho_shifted[0]}, {alpha_shifted[28:1], 7'd0},
                                     35'(alpha_shifted[0]) << 7, 35'(rho_shifted[56:29]), 35'(rho_shifted[28:1])));
    assign blend_acquire_next = 23'(sum_five({alpha_shifted[56:29], 8'd0} | {33'd0, rho_shifted[0], 2'd0},
                                             {alpha_shifted[28:1], 8'd0}, 36'(alpha_shifted[0]) << 8,
                                             36'({rho_shifted[56:29], 2'd0}), 36'({rho_shifted[28:1], 2'd0})));
    assign blend_slew_next = 24'(sum_five({alpha_shifted[56:29], 8'd0} | {32'd0, rho_shifted[0], 3'd0},
                                          {alpha_shifted[28:1], 8'd0}, 36'(alpha_shifted[0]) << 8,
                                          36'({rho_shifted[56:29], 3'd0}), 36'({rho_shifted[28:1], 3'd0})));

    // registered, so the products' carries stay out of the filter's cycle; the gain and bw change
    // only between runs of the filter. The blends are alpha 2^7 + rho, the filter's whole gain on
    // the fine code, in normal and acquisition bandwidth, and in acquisition with rho doubled
    // again for a saturated word
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            alpha <= 14'd0;
            alpha_negated <= 15'sd0;
            rho <= 17'd0;
            blend <= 22'd0;
            blend_acquire <= 23'd0;
            blend_slew <= 24'd0;
        end else begin
            alpha <= alpha_rounded[13:0];
            alpha_negated <= -$signed({1'b0, alpha_rounded[13:0]});
            rho <= rho_rounded;
            blend <= blend_next;
            blend_acquire <= blend_acquire_next;
            blend_slew <= blend_slew_next;
        end

endmodule
