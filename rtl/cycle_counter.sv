`timescale 1ps/1ps

module cycle_counter (
    input  logic       div_clk,
    input  logic       div_reset_n,
    input  logic       enable,
    output logic [9:0] count
);

    logic [1:0] enable_sync;
    logic       counting;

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

endmodule
