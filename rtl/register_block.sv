`timescale 1ps/1ps

module register_block
    import euclase_registers::*;
(
    input  logic       clock,
    input  logic       reset_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic [7:0] fine,
    input  logic [5:0] band_used,
    input  logic [7:0] gain_used,
    input  logic [3:0] state,
    input  logic       lock,
    input  logic       lost_lock,
    input  logic       cal_fail,
    output logic [7:0] reg_rdata,
    output logic [7:0] ctrl,
    output logic [4:0] ndiv,
    output logic [3:0] bandwidth,
    output logic [5:0] lock_count,
    output logic [5:0] band,
    output logic [7:0] fine_preset,
    output logic [7:0] fraction,
    output logic [7:0] gain,
    output logic       ndiv_changed
);

    logic ndiv_valid;
    logic bandwidth_valid;
    logic lock_count_valid;
    logic write_error;

    assign ndiv_valid = reg_wdata >= 8'd8 && reg_wdata <= 8'd16;
    assign bandwidth_valid = reg_wdata >= 8'd4 && reg_wdata <= 8'd11;
    assign lock_count_valid = reg_wdata != 8'd0 && reg_wdata <= 8'd63;

    // a new accepted N restarts the sequence, so the loop never walks to a far target
    assign ndiv_changed = reg_we && reg_addr == NDIV && ndiv_valid && reg_wdata[4:0] != ndiv;

    // a refused write keeps the old value and sets the error flag until the next accepted one
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            ctrl <= 8'h00;
            ndiv <= 5'd16;
            bandwidth <= 4'd8;
            lock_count <= 6'd16;
            band <= 6'd32;
            fine_preset <= 8'd128;
            fraction <= 8'd0;
            gain <= 8'h35;
            write_error <= 1'b0;
        end else if (reg_we)
            case (reg_addr)
                CTRL:
                    ctrl <= reg_wdata;
                NDIV:
                    if (ndiv_valid) begin
                        ndiv <= reg_wdata[4:0];
                        write_error <= 1'b0;
                    end else
                        write_error <= 1'b1;
                BW:
                    if (bandwidth_valid) begin
                        bandwidth <= reg_wdata[3:0];
                        write_error <= 1'b0;
                    end else
                        write_error <= 1'b1;
                LOCK_COUNT:
                    if (lock_count_valid) begin
                        lock_count <= reg_wdata[5:0];
                        write_error <= 1'b0;
                    end else
                        write_error <= 1'b1;
                BAND:
                    band <= reg_wdata[5:0];
                FINE: begin
                    fine_preset <= reg_wdata;
                    fraction <= 8'd0;
                end
                GAIN:
                    gain <= reg_wdata;
                FRACTION:
                    fraction <= reg_wdata;
            endcase

    always_comb
        case (reg_addr)
            CTRL: reg_rdata = ctrl;
            NDIV: reg_rdata = {3'd0, ndiv};
            BW: reg_rdata = {4'd0, bandwidth};
            LOCK_COUNT: reg_rdata = {2'd0, lock_count};
            BAND: reg_rdata = {2'd0, band_used};
            FINE: reg_rdata = fine;
            GAIN: reg_rdata = gain_used;
            STATUS: reg_rdata = {state, write_error, cal_fail, lost_lock, lock};
        endcase

endmodule
