`timescale 1ps/1ps

module pi_filter (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              run,
    input  logic              acquire,
    input  logic              load,
    input  logic [7:0]        load_value,
    input  logic              late,
    input  logic [4:0]        taps,
    input  logic [13:0]       alpha,
    input  logic [16:0]       rho,
    output logic [7:0]        fine,
    output logic [14:0]       fine_therm,
    output logic [3:0]        fine_bin
);

    localparam logic [25:0] INTEGRATOR_TOP = {8'd255, 18'd0};

    logic                negative;
    logic [5:0]          magnitude;
    logic [14:0]         alpha_used;
    logic [18:0]         rho_used;
    logic [20:0]         proportional;
    logic [24:0]         integral;
    logic [25:0]         integrator;
    logic signed [27:0]  integrator_wide;
    logic signed [27:0]  integral_wide;
    logic signed [27:0]  integrator_sum;
    logic [25:0]         integrator_low;
    logic [25:0]         integrator_next;
    logic signed [29:0]  base_wide;
    logic signed [29:0]  proportional_wide;
    logic signed [29:0]  fine_sum;
    logic signed [11:0]  fine_floor;
    logic [7:0]          fine_low;
    logic [7:0]          fine_next;
    logic [25:0]         integrator_update;
    logic [7:0]          fine_update;
    logic [15:0]         units_mask;

    // mid-rise error in half steps, e = +-(2 taps + 1), positive when the divided edge is late
    assign negative = !late;
    assign magnitude = {taps, 1'b1};

    // acquisition doubles the bandwidth at the same damping
    assign alpha_used = acquire ? {alpha, 1'b0} : {1'b0, alpha};
    assign rho_used = acquire ? {rho, 2'b00} : {2'b00, rho};

    assign proportional = alpha_used * magnitude;
    assign integral = rho_used * magnitude;

    // integrator, clamped to the fine range so it cannot wind up
    assign integrator_wide = {2'b00, integrator};
    assign integral_wide = {3'b000, integral};
    assign integrator_sum = negative ? integrator_wide - integral_wide
                                     : integrator_wide + integral_wide;

    assign integrator_low = integrator_sum[25:0];

    always_comb
        if (integrator_sum < 0)
            integrator_next = 26'd0;
        else if (integrator_sum > $signed({2'b00, INTEGRATOR_TOP}))
            integrator_next = INTEGRATOR_TOP;
        else
            integrator_next = integrator_low;

    // proportional path, rounded half up and clamped
    assign base_wide = {4'd0, integrator_next};
    assign proportional_wide = {2'b00, proportional, 7'd0};
    assign fine_sum = (negative ? base_wide - proportional_wide : base_wide + proportional_wide)
                      + 30'sd131072;
    assign fine_floor = fine_sum[29:18];
    assign fine_low = fine_sum[25:18];

    always_comb
        if (fine_floor < 0)
            fine_next = 8'd0;
        else if (fine_floor > 12'sd255)
            fine_next = 8'd255;
        else
            fine_next = fine_low;

    always_comb
        if (load) begin
            integrator_update = {load_value, 18'd0};
            fine_update = load_value;
        end else if (run) begin
            integrator_update = integrator_next;
            fine_update = fine_next;
        end else begin
            integrator_update = integrator;
            fine_update = fine;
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

    assign fine_bin = fine[3:0];

endmodule
