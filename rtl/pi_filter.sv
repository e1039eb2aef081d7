`timescale 1ps/1ps

module pi_filter (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              run,
    input  logic              acquire,
    input  logic              steady,
    input  logic              saturated,
    input  logic              pull_in,
    input  logic              load,
    input  logic [15:0]       load_value,
    input  logic              adjust,
    input  logic signed [11:0] adjust_quarters,
    input  logic signed [7:0] offset,
    input  logic signed [7:0] error,
    input  logic signed [7:0] error_negated,
    input  logic signed [14:0] alpha_negated,
    input  logic [16:0]       rho,
    input  logic [21:0]       blend,
    input  logic [22:0]       blend_acquire,
    input  logic [23:0]       blend_slew,
    output logic [7:0]        fine,
    output logic [7:0]        integrator_code,
    output logic [14:0]       fine_therm,
    output logic [3:0]        fine_bin
);

    localparam logic [25:0] INTEGRATOR_TOP = {8'd255, 18'd0};

    logic [29:0]         alpha_scaled;
    logic [19:0]         rho_used;
    logic [23:0]         blend_used;
    logic                slewing;
    logic [25:0]         integrator;
    logic signed [27:0]  integrator_wide;
    logic signed [27:0]  integrator_sum;
    logic [25:0]         integrator_next;
    logic signed [29:0]  blended_sum;
    logic signed [29:0]  railed_sum;
    logic signed [29:0]  pulled_sum;
    logic signed [29:0]  held_sum;
    logic [7:0]          fine_next;
    logic [7:0]          fine_held;
    logic signed [27:0]  adjusted_sum;
    logic [25:0]         integrator_adjusted;
    logic [25:0]         integrator_update;
    logic [7:0]          fine_update;
    logic [14:0]         therm_next;
    logic [7:0]          fine_other;
    logic                running;
    logic [14:0]         therm_update;

    function automatic logic over_top(input logic signed [27:0] value);
        return !value[27] && (value[26] || (&value[25:18] && |value[17:0]));
    endfunction

    function automatic logic [25:0] clamp_integrator(input logic signed [27:0] value);
        if (value[27])
            return 26'd0;
        else if (over_top(value))
            return INTEGRATOR_TOP;
        else
            return value[25:0];
    endfunction

    // clamp of a sum that already holds the rounding half code
    function automatic logic [7:0] fine_clamp(input logic signed [29:0] rounded);
        if (rounded[29])
            return 8'd0;
        else if (|rounded[28:26])
            return 8'd255;
        else
            return rounded[25:18];
    endfunction

    // thermometer units of a code's top four bits, and of a clamped sum's
    function automatic logic [14:0] units(input logic [3:0] high);
        for (int k = 0; k < 15; k++)
            units[k] = (high > 4'(k));
    endfunction

    function automatic logic [14:0] clamp_units(input logic signed [29:0] rounded);
        if (rounded[29])
            return 15'd0;
        else if (|rounded[28:26])
            return 15'h7fff;
        else
            return units(rounded[25:22]);
    endfunction

    // rounded half up and clamped to the fine range
    function automatic logic [7:0] fine_code(input logic signed [29:0] value);
        return fine_clamp(value + 30'sd131072);
    endfunction

    // one full-adder level of a carry-save sum
    function automatic logic [59:0] compress(input logic [29:0] a, input logic [29:0] b, input logic [29:0] c);
        logic [29:0] majority;
        majority = (a & b) | (a & c) | (b & c);
        return {a ^ b ^ c, majority[28:0], 1'b0};
    endfunction

    // an addend and a constant plus a multiplicand times the error, modulo 2^30. The error is odd
    // and within 64 of zero, {s, s, x, 1}, so the product is the multiplicand, five rows shifted
    // by x and a row of -64 s, whose carry-in goes in the constant's free bit 0
    function automatic logic [29:0] multiply_add(input logic [29:0] addend, input logic [29:0] constant,
                                                 input logic [29:0] multiplicand, input logic signed [7:0] factor);
        logic [29:0] rows [0:8];
        logic [59:0] level [0:6];
        rows[0] = addend;
        rows[1] = constant | {29'd0, factor[7]};
        rows[2] = multiplicand;
        for (int j = 0; j < 5; j++)
            rows[3 + j] = factor[1 + j] ? multiplicand << (1 + j) : 30'd0;
        rows[8] = factor[7] ? ~(multiplicand << 6) : 30'd0;
        level[0] = compress(rows[0], rows[1], rows[2]);
        level[1] = compress(rows[3], rows[4], rows[5]);
        level[2] = compress(rows[6], rows[7], rows[8]);
        level[3] = compress(level[0][59:30], level[0][29:0], level[1][59:30]);
        level[4] = compress(level[1][29:0], level[2][59:30], level[2][29:0]);
        level[5] = compress(level[3][59:30], level[3][29:0], level[4][59:30]);
        level[6] = compress(level[5][59:30], level[5][29:0], level[4][29:0]);
        return level[6][59:30] + level[6][29:0];
    endfunction

    // acquisition doubles the bandwidth at the same damping. A saturated word in acquire slews the
    // integrator twice as fast again, since the loop is open there and the slew alone sets how long
    // a far preset takes to pull in
    assign slewing = acquire && saturated;
    assign rho_used = slewing ? {rho, 3'b000} : acquire ? {1'b0, rho, 2'b00} : {3'b000, rho};
    assign blend_used = steady ? {2'b00, blend} : slewing ? blend_slew : {1'b0, blend_acquire};

    // integrator, clamped to the fine range so it cannot wind up. The pull-in after a preset entry
    // is proportional only, because the preset already holds the frequency and integrating the
    // start's phase error would wind the integrator off it
    assign integrator_wide = {2'b00, integrator};
    assign integrator_sum = pull_in ? integrator_wide
                                    : 28'(multiply_add({4'd0, integrator}, 30'd0, {10'd0, rho_used}, error));
    assign integrator_next = clamp_integrator(integrator_sum);

    // the fine code is the clamped integrator plus the proportional term. Both products come from
    // one multiply by the blended gain, and a clamped integrator takes the rail's sum instead, so
    // no carry chain waits on another; an integrator under zero can only have been pulled down, so
    // its code is zero
    assign blended_sum = multiply_add({4'd0, integrator}, 30'd131072, {6'd0, blend_used}, error);
    // the rail's sums take alpha 2^7 and the error both negated, on flops of their own
    assign alpha_scaled = {{8{alpha_negated[14]}}, alpha_negated, 7'd0};
    assign railed_sum = multiply_add({4'd0, INTEGRATOR_TOP}, 30'd131072,
                                     acquire ? alpha_scaled << 1 : alpha_scaled, error_negated);

    // the pull-in's proportional sum at twice alpha has its own multiply, on the integrator or its
    // rail, so the pull-in selects only the result
    assign pulled_sum = multiply_add({4'd0, over_top(integrator_wide) ? INTEGRATOR_TOP : integrator}, 30'd131072,
                                     alpha_scaled << 1, error_negated);
    assign fine_next = pull_in ? fine_clamp(pulled_sum)
                       : integrator_sum[27] ? 8'd0
                       : over_top(integrator_sum) ? fine_clamp(railed_sum)
                       : fine_clamp(blended_sum);

    // the units come from each sum beside its code, so the decode does not wait on the selection
    assign therm_next = pull_in ? clamp_units(pulled_sum)
                        : integrator_sum[27] ? 15'd0
                        : over_top(integrator_sum) ? clamp_units(railed_sum)
                        : clamp_units(blended_sum);

    // held: the integrator alone, with the normalisation offset added after it
    assign held_sum = {4'd0, integrator} + {{4{offset[7]}}, offset, 1'b1, 17'd0};
    assign fine_held = fine_clamp(held_sum);

    // band steps and drift corrections move the integrator in quarter codes
    assign adjusted_sum = integrator_wide + {adjust_quarters, 16'd0};
    assign integrator_adjusted = clamp_integrator(adjusted_sum);

    always_comb
        if (load) begin
            integrator_update = {load_value, 10'd0};
            fine_other = fine_code({4'd0, load_value, 10'd0});
        end else if (adjust) begin
            integrator_update = integrator_adjusted;
            fine_other = fine_clamp({4'd0, integrator_adjusted} + {{4{offset[7]}}, offset, 1'b1, 17'd0});
        end else if (run) begin
            integrator_update = integrator_next;
            fine_other = fine_held;
        end else begin
            integrator_update = integrator;
            fine_other = fine_held;
        end

    assign running = run && !load && !adjust;
    assign fine_update = running ? fine_next : fine_other;
    assign therm_update = running ? therm_next : units(fine_other[7:4]);

    // thermometer units registered with the code, so the ring sees no decode glitch
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            integrator <= {8'd128, 18'd0};
            fine <= 8'd128;
            fine_therm <= 15'h00ff;
        end else begin
            integrator <= integrator_update;
            fine <= fine_update;
            fine_therm <= therm_update;
        end

    // the integrator is never negative, so its rounded code is an increment that stops at the top
    assign integrator_code = integrator[25:18] + {7'd0, integrator[17] && !(&integrator[25:18])};
    assign fine_bin = fine[3:0];

endmodule
