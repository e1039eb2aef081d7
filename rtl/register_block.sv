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
    output logic [7:0] gain,
    output logic       fine_write,
    output logic       ndiv_changed
);

    logic ndiv_error;

    assign fine_write = reg_we && (reg_addr == FINE);

    // a new accepted N restarts the sequence, so the loop never walks to a far target
    assign ndiv_changed = reg_we && (reg_addr == NDIV) && reg_wdata >= 8'd8 && reg_wdata <= 8'd16
                          && reg_wdata[4:0] != ndiv;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            ctrl <= 8'h00;
            ndiv <= 5'd16;
            bandwidth <= 4'd8;
            lock_count <= 6'd16;
            band <= 6'd32;
            fine_preset <= 8'd128;
            gain <= 8'h35;
            ndiv_error <= 1'b0;
        end else if (reg_we)
            case (reg_addr)
                CTRL:
                    ctrl <= reg_wdata;
                NDIV:
                    if (reg_wdata >= 8'd8 && reg_wdata <= 8'd16) begin
                        ndiv <= reg_wdata[4:0];
                        ndiv_error <= 1'b0;
                    end else
                        ndiv_error <= 1'b1;
                BW:
                    bandwidth <= reg_wdata[3:0];
                LOCK_COUNT:
                    lock_count <= reg_wdata[5:0];
                BAND:
                    band <= reg_wdata[5:0];
                FINE:
                    fine_preset <= reg_wdata;
                GAIN:
                    gain <= reg_wdata;
                default: ;
            endcase

    always_comb
        case (reg_addr)
            CTRL: reg_rdata = ctrl;
            NDIV: reg_rdata = {3'd0, ndiv};
            BW: reg_rdata = {4'd0, bandwidth};
            LOCK_COUNT: reg_rdata = {2'd0, lock_count};
            BAND: reg_rdata = {2'd0, band};
            FINE: reg_rdata = fine;
            GAIN: reg_rdata = gain;
            STATUS: reg_rdata = {state, ndiv_error, cal_fail, lost_lock, lock};
        endcase

endmodule
