`timescale 1ps/1ps

module loop_gain (
    input  logic [3:0]  bandwidth,
    input  logic [7:0]  gain,
    output logic [13:0] alpha,
    output logic [16:0] rho
);

    logic [1:0]  quarter;
    logic [1:0]  octave;
    logic [8:0]  alpha_mantissa;
    logic [8:0]  rho_mantissa;
    logic [16:0] alpha_product;
    logic [16:0] rho_product;
    logic [16:0] alpha_rounded;
    logic [16:0] rho_rounded;

    // bandwidth = 4 octave + quarter scales the loop gain by 2^(octave - 2 + quarter/4)
    assign octave = bandwidth[3:2];
    assign quarter = bandwidth[1:0];

    // alpha mantissa 0.064 * 2^(quarter/4) in Q0.12, rho mantissa 0.064^2/3 * 2^(quarter/2) in Q0.17
    always_comb
        case (quarter)
            2'd0: begin
                alpha_mantissa = 9'd262;
                rho_mantissa = 9'd179;
            end
            2'd1: begin
                alpha_mantissa = 9'd312;
                rho_mantissa = 9'd253;
            end
            2'd2: begin
                alpha_mantissa = 9'd371;
                rho_mantissa = 9'd358;
            end
            default: begin
                alpha_mantissa = 9'd441;
                rho_mantissa = 9'd506;
            end
        endcase

    assign alpha_product = alpha_mantissa * gain;
    assign rho_product = rho_mantissa * gain;

    // octave shift with rounding, alpha to Q3.11 and rho to Q0.18
    always_comb
        case (octave)
            2'd0: begin
                alpha_rounded = (alpha_product + 17'd32) >> 6;
                rho_rounded = (rho_product + 17'd32) >> 6;
            end
            2'd1: begin
                alpha_rounded = (alpha_product + 17'd16) >> 5;
                rho_rounded = (rho_product + 17'd8) >> 4;
            end
            2'd2: begin
                alpha_rounded = (alpha_product + 17'd8) >> 4;
                rho_rounded = (rho_product + 17'd2) >> 2;
            end
            default: begin
                alpha_rounded = (alpha_product + 17'd4) >> 3;
                rho_rounded = rho_product;
            end
        endcase

    assign alpha = alpha_rounded[13:0];
    assign rho = rho_rounded;

endmodule
