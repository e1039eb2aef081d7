`timescale 1ps/1ps

module pi_filter (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              run,
    input  logic              acquire,
    input  logic              pull_in,
    input  logic              load,
    input  logic [15:0]       load_value,
    input  logic              adjust,
    input  logic signed [11:0] adjust_quarters,
    input  logic signed [7:0] offset,
    input  logic              late,
    input  logic [5:0]        magnitude,
    input  logic [13:0]       alpha,
    input  logic [16:0]       rho,
    output logic [7:0]        fine,
    output logic [7:0]        integrator_code,
    output logic [14:0]       fine_therm,
    output logic [3:0]        fine_bin
);

    localparam logic [25:0] INTEGRATOR_TOP = {8'd255, 18'd0};

    logic                negative;
    logic [14:0]         alpha_used;
    logic [18:0]         rho_used;
    logic [20:0]         proportional;
    logic [24:0]         integral;
    logic [25:0]         integrator;
    logic signed [27:0]  integrator_wide;
    logic signed [27:0]  integral_wide;
    logic signed [27:0]  integrator_sum;
    logic [25:0]         integrator_next;
    logic signed [29:0]  base_wide;
    logic signed [29:0]  proportional_wide;
    logic signed [29:0]  fine_sum;
    logic signed [29:0]  held_sum;
    logic [7:0]          fine_next;
    logic [7:0]          fine_held;
    logic signed [27:0]  adjusted_sum;
    logic [25:0]         integrator_adjusted;
    logic [25:0]         integrator_update;
    logic [7:0]          fine_update;
    logic [15:0]         units_mask;

    function automatic logic [25:0] clamp_integrator(input logic signed [27:0] value);
        if (value < 0)
            return 26'd0;
        else if (value > $signed({2'b00, INTEGRATOR_TOP}))
            return INTEGRATOR_TOP;
        else
            return value[25:0];
    endfunction

    // rounded half up and clamped to the fine range
    function automatic logic [7:0] fine_code(input logic signed [29:0] value);
        logic signed [29:0] rounded;
        rounded = value + 30'sd131072;
        if ($signed(rounded[29:18]) < 0)
            return 8'd0;
        else if ($signed(rounded[29:18]) > 12'sd255)
            return 8'd255;
        else
            return rounded[25:18];
    endfunction

    // positive when the divided edge is late
    assign negative = !late;

    // acquisition doubles the bandwidth at the same damping
    assign alpha_used = (acquire || pull_in) ? {alpha, 1'b0} : {1'b0, alpha};
    assign rho_used = acquire ? {rho, 2'b00} : {2'b00, rho};

    // the pull-in after a preset entry is proportional only, because the preset already holds the
    // frequency and integrating the start's phase error would wind the integrator off it
    assign proportional = alpha_used * magnitude;
    assign integral = pull_in ? 25'd0 : rho_used * magnitude;

    // integrator, clamped to the fine range so it cannot wind up
    assign integrator_wide = {2'b00, integrator};
    assign integral_wide = {3'b000, integral};
    assign integrator_sum = negative ? integrator_wide - integral_wide
                                     : integrator_wide + integral_wide;
    assign integrator_next = clamp_integrator(integrator_sum);

    assign base_wide = {4'd0, integrator_next};
    assign proportional_wide = {2'b00, proportional, 7'd0};
    assign fine_sum = negative ? base_wide - proportional_wide : base_wide + proportional_wide;
    assign fine_next = fine_code(fine_sum);

    // held: the integrator alone, with the normalisation offset added after it
    assign held_sum = {4'd0, integrator} + {{4{offset[7]}}, offset, 18'd0};
    assign fine_held = fine_code(held_sum);

    // band steps and drift corrections move the integrator in quarter codes
    assign adjusted_sum = integrator_wide + {adjust_quarters, 16'd0};
    assign integrator_adjusted = clamp_integrator(adjusted_sum);

    always_comb
        if (load) begin
            integrator_update = {load_value, 10'd0};
            fine_update = fine_code({4'd0, load_value, 10'd0});
        end else if (adjust) begin
            integrator_update = integrator_adjusted;
            fine_update = fine_code({4'd0, integrator_adjusted} + {{4{offset[7]}}, offset, 18'd0});
        end else if (run) begin
            integrator_update = integrator_next;
            fine_update = fine_next;
        end else begin
            integrator_update = integrator;
            fine_update = fine_held;
        end

    assign units_mask = (16'd1 << fine_update[7:4]) - 16'd1;

    // thermometer units registered with the code, so the ring sees no decode glitch
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            integrator <= {8'd128, 18'd0};
            fine <= 8'd128;
            fine_therm <= 15'h00ff;
        end else begin
            integrator <= integrator_update;
            fine <= fine_update;
            fine_therm <= units_mask[14:0];
        end

    assign integrator_code = fine_code({4'd0, integrator});
    assign fine_bin = fine[3:0];

endmodule
