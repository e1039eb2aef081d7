`timescale 1ps/1ps

module sequencer
    import euclase_registers::*;
(
    input  logic              clock,
    input  logic              reset_n,
    input  logic              enable,
    input  logic              restart,
    input  logic              skip_settle,
    input  logic              skip_search,
    input  logic              skip_norm,
    input  logic              skip_acquire,
    input  logic              open_loop,
    input  logic [4:0]        taps,
    input  logic              loss,
    output logic [3:0]        state,
    output logic              start,
    output logic              div_start,
    output logic              cal_fail,
    output logic              preset,
    output logic              run,
    output logic              acquire,
    output logic              tracking
);

    logic       enable_previous;
    logic       supported;
    logic       near;
    logic       closed;
    logic [4:0] settle_count;
    logic [3:0] acquire_count;
    logic [1:0] blank_count;

    assign start = enable && (!enable_previous || restart);
    assign supported = skip_search && skip_norm;

    // |e| <= 8 half steps
    assign near = (taps <= 5'd3);

    assign closed = (state == ACQUIRE) || (state == TRACK);
    assign preset = !closed || open_loop;

    // The divider is held for the cycle after start, so the TDC results of the start
    // edge and the two edges after it (stale, unanswered, slipped) are discarded.
    assign run = closed && !open_loop && (blank_count == 2'd0);
    assign acquire = (state == ACQUIRE);
    assign tracking = run && (state == TRACK);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            enable_previous <= 1'b0;
            div_start <= 1'b0;
            cal_fail <= 1'b0;
            settle_count <= 5'd0;
            acquire_count <= 4'd0;
            blank_count <= 2'd0;
        end else begin
            enable_previous <= enable;
            div_start <= start;

            if (start)
                blank_count <= 2'd3;
            else if (blank_count != 2'd0)
                blank_count <= blank_count - 2'd1;

            // search and normalisation are not built, so nothing may claim a calibration
            if (start)
                cal_fail <= !supported;

            if (!enable)
                state <= IDLE;
            else if (start) begin
                if (!supported)
                    state <= IDLE;
                else if (!skip_settle)
                    state <= SETTLE;
                else if (!skip_acquire)
                    state <= ACQUIRE;
                else
                    state <= TRACK;
            end else
                case (state)
                    SETTLE:
                        if (settle_count == 5'd19)
                            state <= skip_acquire ? TRACK : ACQUIRE;
                    ACQUIRE:
                        if (run && near && acquire_count == 4'd15)
                            state <= TRACK;
                    TRACK:
                        if (loss)
                            state <= ACQUIRE;
                    default: ;
                endcase

            settle_count <= (state == SETTLE) ? settle_count + 5'd1 : 5'd0;
            acquire_count <= (state == ACQUIRE && run && near) ? acquire_count + 4'd1 : 4'd0;
        end

endmodule
