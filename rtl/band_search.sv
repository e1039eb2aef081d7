`timescale 1ps/1ps

module band_search (
    input  logic                clock,
    input  logic                reset_n,
    input  logic                abort,
    input  logic                step_enable,
    input  logic                begin_search,
    input  logic                active,
    input  logic [9:0]          count,
    input  logic                count_running,
    input  logic [7:0]          pitch_start,
    input  logic [7:0]          codes_per_count,
    output logic                done,
    output logic                band_write,
    output logic [5:0]          band_value,
    output logic                count_enable,
    output logic                load,
    output logic [15:0]         load_value
);

    localparam int SEARCH_WINDOW = 64;

    logic [2:0]         search_bit;
    logic [6:0]         search_cycle;
    logic [5:0]         band_found;
    logic               count_seen;
    logic               count_still;
    logic [9:0]         count_read;
    logic               read;
    logic               keep;
    logic [5:0]         trial;
    logic signed [15:0] search_fine;

    // the count is read once the counter, seen running in the window, is seen stopped; a counter
    // never seen running had no divided clock
    assign count_still = count_seen && !count_running;
    assign count_read = count_seen ? count : 10'd0;
    assign read = active && step_enable && search_cycle >= 7'd67 && (count_still || search_cycle == 7'd99);
    assign done = read && search_bit == 3'd0;

    // a band is kept while it runs at least as fast as the target; the last count sets the fine
    // code, one pitch lower if its band was not kept
    assign keep = (count_read >= 10'(SEARCH_WINDOW));
    assign trial = band_found | (6'd1 << search_bit);
    assign search_fine = 16'sd128 - (($signed({6'd0, count_read}) - 16'sd64) * $signed({8'd0, codes_per_count}))
                         - (keep ? 16'sd0 : $signed({8'd0, pitch_start}));

    // one band bit a window: count div_clk over 64 cycles, then read the count once it is still
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            search_bit <= 3'd5;
            search_cycle <= 7'd0;
            band_found <= 6'd0;
            count_seen <= 1'b0;
            band_write <= 1'b0;
            band_value <= 6'd32;
            count_enable <= 1'b0;
            load <= 1'b0;
            load_value <= {8'd128, 8'd0};
        end else begin
            band_write <= 1'b0;
            load <= 1'b0;
            if (count_running)
                count_seen <= 1'b1;

            if (abort)
                count_enable <= 1'b0;
            else if (begin_search) begin
                band_found <= 6'd0;
                band_write <= 1'b1;
                band_value <= 6'd32;
                search_bit <= 3'd5;
                search_cycle <= 7'd0;
                count_enable <= 1'b1;
                count_seen <= 1'b0;
            end else if (active && step_enable) begin
                search_cycle <= search_cycle + 7'd1;
                if (search_cycle == 7'd63)
                    count_enable <= 1'b0;
                if (read) begin
                    search_cycle <= 7'd0;
                    band_write <= 1'b1;
                    if (search_bit == 3'd0) begin
                        band_value <= keep ? trial : band_found;
                        load <= 1'b1;
                        load_value <= {(search_fine < 0) ? 8'd0
                                       : (search_fine > 16'sd255) ? 8'd255 : search_fine[7:0], 8'd0};
                    end else begin
                        band_found <= keep ? trial : band_found;
                        band_value <= (keep ? trial : band_found) | (6'd1 << (search_bit - 3'd1));
                        search_bit <= search_bit - 3'd1;
                        count_enable <= 1'b1;
                        count_seen <= 1'b0;
                    end
                end
            end
        end

endmodule
