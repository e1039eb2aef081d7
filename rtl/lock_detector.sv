`timescale 1ps/1ps

module lock_detector (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              restart,
    input  logic              new_ratio,
    input  logic              tracking,
    input  logic              in_track,
    input  logic              cal_fail,
    input  logic              clock_lost,
    input  logic              frequency_error,
    input  logic              frequency_good,
    input  logic [5:0]        magnitude,
    input  logic              saturated,
    input  logic [7:0]        fine,
    input  logic [5:0]        lock_count,
    output logic              loss,
    output logic              lock,
    output logic              lost_lock
);

    logic       in_window;
    logic       at_rail;
    logic [5:0] window_count;
    logic [5:0] window_next;
    logic [1:0] saturated_count;
    logic [3:0] rail_count;
    logic       frequency_hold;

    // |e| <= 1.5 steps
    assign in_window = (magnitude <= 6'd3);
    assign at_rail = (fine == 8'd0) || (fine == 8'd255);

    always_comb
        if (!in_window)
            window_next = 6'd0;
        else if (window_count == 6'd63)
            window_next = window_count;
        else
            window_next = window_count + 6'd1;

    // four saturated cycles or sixteen at a rail, or a clock missing
    assign loss = (tracking && ((saturated && saturated_count == 2'd3)
                                || (at_rail && rail_count == 4'd15)))
                  || (in_track && (clock_lost || frequency_error));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            window_count <= 6'd0;
            saturated_count <= 2'd0;
            rail_count <= 4'd0;
            lock <= 1'b0;
            lost_lock <= 1'b0;
            frequency_hold <= 1'b0;
        end else begin
            if (restart)
                lost_lock <= 1'b0;
            else if (loss && lock)
                lost_lock <= 1'b1;

            // after a bad count, lock waits for a good one, unless the detector saturates, which a
            // frozen detector never does; a hit that walks the band then relocks without waiting
            // a whole window
            if (restart || frequency_good || saturated)
                frequency_hold <= 1'b0;
            else if (in_track && frequency_error)
                frequency_hold <= 1'b1;

            // an accepted ndiv write clears lock on the edge that takes the new N
            if (!tracking || loss || new_ratio) begin
                window_count <= 6'd0;
                saturated_count <= 2'd0;
                rail_count <= 4'd0;
                lock <= 1'b0;
            end else begin
                window_count <= window_next;
                saturated_count <= saturated ? saturated_count + 2'd1 : 2'd0;
                rail_count <= at_rail ? rail_count + 4'd1 : 4'd0;
                // a failed calibration never claims lock, but its loss checks still run
                if (cal_fail)
                    lock <= 1'b0;
                else if (window_next >= lock_count && !frequency_hold)
                    lock <= 1'b1;
            end
        end

endmodule
