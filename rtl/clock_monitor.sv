`timescale 1ps/1ps

module clock_monitor (
    input  logic ref_clk,
    input  logic reset_n,
    input  logic div_clk,
    input  logic div_reset_n,
    input  logic restarting,
    output logic div_lost,
    output logic ref_lost,
    output logic ref_gap
);

    logic [1:0] div_gray;
    logic [1:0] gray_sync [0:1];
    logic [1:0] gray_previous;
    logic [1:0] stale_count;
    logic [2:0] ref_gray;
    logic [2:0] ref_sync [0:1];
    logic [2:0] ref_previous;
    logic [4:0] quiet_count;
    logic       gap;
    logic [1:0] gap_sync;
    logic [1:0] ack_sync;

    // a single toggle can hide a pair of divided edges, so the count is two-bit Gray
    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n)
            div_gray <= 2'b00;
        else
            div_gray <= {div_gray[0], !div_gray[1]};

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            gray_sync[0] <= 2'b00;
            gray_sync[1] <= 2'b00;
            gray_previous <= 2'b00;
            stale_count <= 2'd0;
        end else begin
            gray_sync[0] <= div_gray;
            gray_sync[1] <= gray_sync[0];
            gray_previous <= gray_sync[1];

            // a held divider is no lost clock, and a count from before the restart no longer applies
            if (restarting || gray_sync[1] != gray_previous)
                stale_count <= 2'd0;
            else if (stale_count != 2'd3)
                stale_count <= stale_count + 2'd1;
        end

    assign div_lost = (stale_count == 2'd3);

    // reference watchdog, counted on div_clk since a stopped reference stops every ref_clk flop.
    // A toggle sampled near 25 MHz looks still for a microsecond, so the reference count is
    // three-bit Gray, which only a div_clk of 6.25 MHz could alias. 16 quiet cycles are about
    // 1.1 us at the slowest trial band and three reference cycles at the fastest, so a gap within
    // one search window is caught
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            ref_gray <= 3'b000;
        else
            case (ref_gray)
                3'b000: ref_gray <= 3'b001;
                3'b001: ref_gray <= 3'b011;
                3'b011: ref_gray <= 3'b010;
                3'b010: ref_gray <= 3'b110;
                3'b110: ref_gray <= 3'b111;
                3'b111: ref_gray <= 3'b101;
                3'b101: ref_gray <= 3'b100;
                default: ref_gray <= 3'b000;
            endcase

    // the gap flag holds until the ref_clk side has seen it, so a gap is never missed there
    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            ref_sync[0] <= 3'b000;
            ref_sync[1] <= 3'b000;
            ref_previous <= 3'b000;
            quiet_count <= 5'd0;
            ref_lost <= 1'b0;
            gap <= 1'b0;
            ack_sync <= 2'b00;
        end else begin
            ref_sync[0] <= ref_gray;
            ref_sync[1] <= ref_sync[0];
            ref_previous <= ref_sync[1];
            ack_sync <= {ack_sync[0], gap_sync[1]};
            if (ref_sync[1] != ref_previous) begin
                quiet_count <= 5'd0;
                ref_lost <= 1'b0;
            end else if (quiet_count == 5'd15)
                ref_lost <= 1'b1;
            else
                quiet_count <= quiet_count + 5'd1;

            if (quiet_count == 5'd15)
                gap <= 1'b1;
            else if (ack_sync[1])
                gap <= 1'b0;
        end

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            gap_sync <= 2'b00;
        else
            gap_sync <= {gap_sync[0], gap};

    assign ref_gap = gap_sync[1];

endmodule
