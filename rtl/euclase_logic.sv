`timescale 1ps/1ps

module euclase_logic (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        tdc_sign,
    input  logic [23:0] tdc_q,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [5:0]  band,
    output logic [14:0] fine_therm,
    output logic [3:0]  fine_bin,
    output logic [4:0]  div_n,
    output logic        div_start,
    output logic        lock,
    output logic        lost_lock
);

    logic              reset_n;
    logic              late;
    logic [4:0]        taps;
    logic              saturated;
    logic [7:0]        ctrl;
    logic [3:0]        bandwidth;
    logic [5:0]        lock_count;
    logic [7:0]        fine_preset;
    logic [7:0]        gain;
    logic              fine_write;
    logic [13:0]       alpha;
    logic [16:0]       rho;
    logic [7:0]        fine;
    logic [3:0]        state;
    logic              start;
    logic              cal_fail;
    logic              preset;
    logic              run;
    logic              acquire;
    logic              tracking;
    logic              loss;
    logic              ndiv_changed;

    reset_synchroniser reset_sync (
        .clock(ref_clk),
        .reset_in_n(rst_n),
        .reset_n(reset_n)
    );

    tdc_capture capture (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .tdc_sign(tdc_sign),
        .tdc_q(tdc_q),
        .late(late),
        .taps(taps),
        .saturated(saturated)
    );

    register_block registers (
        .clock(ref_clk),
        .reset_n(reset_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .fine(fine),
        .state(state),
        .lock(lock),
        .lost_lock(lost_lock),
        .cal_fail(cal_fail),
        .reg_rdata(reg_rdata),
        .ctrl(ctrl),
        .ndiv(div_n),
        .bandwidth(bandwidth),
        .lock_count(lock_count),
        .band(band),
        .fine_preset(fine_preset),
        .gain(gain),
        .fine_write(fine_write),
        .ndiv_changed(ndiv_changed)
    );

    sequencer control (
        .clock(ref_clk),
        .reset_n(reset_n),
        .enable(ctrl[0]),
        .restart(ndiv_changed),
        .skip_settle(ctrl[2]),
        .skip_search(ctrl[3]),
        .skip_norm(ctrl[4]),
        .skip_acquire(ctrl[7]),
        .open_loop(ctrl[6]),
        .taps(taps),
        .loss(loss),
        .state(state),
        .start(start),
        .div_start(div_start),
        .cal_fail(cal_fail),
        .preset(preset),
        .run(run),
        .acquire(acquire),
        .tracking(tracking)
    );

    loop_gain gains (
        .bandwidth(bandwidth),
        .gain(gain),
        .alpha(alpha),
        .rho(rho)
    );

    // a register write lands in the integrator at once, even while running
    pi_filter filter (
        .clock(ref_clk),
        .reset_n(reset_n),
        .run(run),
        .acquire(acquire),
        .load(fine_write || preset),
        .load_value(fine_write ? reg_wdata : fine_preset),
        .late(late),
        .taps(taps),
        .alpha(alpha),
        .rho(rho),
        .fine(fine),
        .fine_therm(fine_therm),
        .fine_bin(fine_bin)
    );

    lock_detector detector (
        .clock(ref_clk),
        .reset_n(reset_n),
        .restart(start),
        .tracking(tracking),
        .taps(taps),
        .saturated(saturated),
        .fine(fine),
        .lock_count(lock_count),
        .loss(loss),
        .lock(lock),
        .lost_lock(lost_lock)
    );

endmodule
