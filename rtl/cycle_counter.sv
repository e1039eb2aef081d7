`timescale 1ps/1ps

module cycle_counter (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       div_clk,
    input  logic       div_reset_n,
    input  logic       enable,
    output logic [9:0] count,
    output logic       running
);

    logic [1:0] enable_sync;
    logic       counting;
    logic [1:0] counting_sync;

    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            enable_sync <= 2'b00;
            counting <= 1'b0;
            count <= 10'd0;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            counting <= enable_sync[1];
            if (enable_sync[1] && !counting)
                count <= 10'd1;
            else if (enable_sync[1] && count != 10'h3ff)
                count <= count + 10'd1;
        end

    // counting falls one divided edge after the last increment, so the count is still once
    // running reads low after a window
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            counting_sync <= 2'b00;
        else
            counting_sync <= {counting_sync[0], counting};

    assign running = counting_sync[1];

endmodule
