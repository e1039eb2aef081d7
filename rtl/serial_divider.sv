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
    logic [17:0] held_triple;
    logic [16:0] remainder;
    logic [2:0]  rounds;
    logic        overflow;
    logic        checking;
    logic [19:0] next_bits;
    logic [16:0] next_remainder;

    // restoring division, four quotient bits a reference cycle, so a quotient takes five cycles; a
    // short one takes the low twelve bits in three, and reads all ones when it has more. Each pair
    // of bits compares against one, two and three divisors at once, so no subtraction waits on
    // the one before it in the same pair
    always_comb begin
        logic [18:0] shifted;
        logic [19:0] less_one;
        logic [19:0] less_two;
        logic [19:0] less_three;
        next_bits = bits;
        next_remainder = remainder;
        for (int k = 0; k < 2; k++) begin
            shifted = {next_remainder, next_bits[19:18]};
            next_bits = {next_bits[17:0], 2'b00};
            less_one = {1'b0, shifted} - {4'd0, held_divisor};
            less_two = {1'b0, shifted} - {3'd0, held_divisor, 1'b0};
            less_three = {1'b0, shifted} - {2'd0, held_triple};
            if (!less_three[19]) begin
                next_remainder = less_three[16:0];
                next_bits[1:0] = 2'd3;
            end else if (!less_two[19]) begin
                next_remainder = less_two[16:0];
                next_bits[1:0] = 2'd2;
            end else if (!less_one[19]) begin
                next_remainder = less_one[16:0];
                next_bits[1:0] = 2'd1;
            end else
                next_remainder = shifted[16:0];
        end
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            bits <= 20'd0;
            held_divisor <= 16'd1;
            held_triple <= 18'd3;
            remainder <= 17'd0;
            overflow <= 1'b0;
            checking <= 1'b0;
            rounds <= 3'd0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                bits <= short ? {dividend[11:0], 8'd0} : dividend;
                held_divisor <= divisor;
                held_triple <= {1'b0, divisor, 1'b0} + {2'b00, divisor};
                remainder <= short ? {9'd0, dividend[19:12]} : 17'd0;
                // a short quotient's overflow is read from the held operands on the first round,
                // which keeps the compare off the operands' own path; it is read only at done
                overflow <= 1'b0;
                checking <= short;
                rounds <= short ? 3'd3 : 3'd5;
                busy <= 1'b1;
            end else if (busy) begin
                bits <= next_bits;
                remainder <= next_remainder;
                rounds <= rounds - 3'd1;
                checking <= 1'b0;
                if (checking)
                    overflow <= remainder >= {1'b0, held_divisor};
                if (rounds == 3'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

    assign quotient = (held_divisor == 16'd0 || overflow) ? 20'hfffff : bits;

endmodule
