`timescale 1ps/1ps

module serial_divider (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic        short,
    input  logic [19:0] dividend,
    input  logic [15:0] divisor,
    output logic        busy,
    output logic        done,
    output logic [19:0] quotient
);

    logic [19:0] bits;
    logic [15:0] held_divisor;
    logic [16:0] remainder;
    logic [2:0]  rounds;
    logic        overflow;
    logic [19:0] next_bits;
    logic [16:0] next_remainder;

    // restoring division, four quotient bits a reference cycle, so a quotient takes five cycles; a
    // short one takes the low twelve bits in three, and reads all ones when it has more
    always_comb begin
        next_bits = bits;
        next_remainder = remainder;
        for (int k = 0; k < 4; k++) begin
            next_remainder = {next_remainder[15:0], next_bits[19]};
            next_bits = {next_bits[18:0], 1'b0};
            if (next_remainder >= {1'b0, held_divisor}) begin
                next_remainder = next_remainder - {1'b0, held_divisor};
                next_bits[0] = 1'b1;
            end
        end
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            bits <= 20'd0;
            held_divisor <= 16'd1;
            remainder <= 17'd0;
            overflow <= 1'b0;
            rounds <= 3'd0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                bits <= short ? {dividend[11:0], 8'd0} : dividend;
                held_divisor <= divisor;
                remainder <= short ? {9'd0, dividend[19:12]} : 17'd0;
                overflow <= short && {8'd0, dividend[19:12]} >= divisor;
                rounds <= short ? 3'd3 : 3'd5;
                busy <= 1'b1;
            end else if (busy) begin
                bits <= next_bits;
                remainder <= next_remainder;
                rounds <= rounds - 3'd1;
                if (rounds == 3'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

    assign quotient = (held_divisor == 16'd0 || overflow) ? 20'hfffff : bits;

endmodule
