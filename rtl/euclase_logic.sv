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
    logic              div_reset_n;
    logic              late;
    logic [4:0]        taps;
    logic [5:0]        magnitude;
    logic              saturated;
    logic [7:0]        ctrl;
    logic [3:0]        bandwidth;
    logic [5:0]        lock_count;
    logic [5:0]        band_preset;
    logic [7:0]        fine_preset;
    logic [7:0]        fraction;
    logic [7:0]        gain_preset;
    logic [7:0]        gain_used;
    logic signed [7:0] error;
    logic signed [7:0] error_negated;
    logic signed [7:0] filter_error;
    logic signed [7:0] filter_error_negated;
    logic signed [14:0] alpha_negated;
    logic [13:0]       alpha;
    logic [16:0]       rho;
    logic [21:0]       blend;
    logic [22:0]       blend_acquire;
    logic [23:0]       blend_slew;
    logic [7:0]        fine;
    logic [7:0]        integrator_code;
    logic [3:0]        state;
    logic              start;
    logic              user_start;
    logic              cal_fail;
    logic              restarting;
    logic              run;
    logic              acquire;
    logic              steady;
    logic              pull_in;
    logic              tracking;
    logic              in_track;
    logic              load;
    logic [15:0]       load_value;
    logic              adjust;
    logic signed [11:0] adjust_quarters;
    logic signed [7:0] offset;
    logic              count_enable;
    logic              frequency_error;
    logic              frequency_good;
    logic [9:0]        count;
    logic              div_lost;
    logic              ref_lost;
    logic              ref_gap;
    logic              count_running;
    logic              loss;
    logic              locked;
    logic              lost_flag;
    logic              ndiv_changed;

    reset_synchroniser reset_sync (
        .clock(ref_clk),
        .reset_in_n(rst_n),
        .reset_n(reset_n)
    );

    reset_synchroniser div_reset_sync (
        .clock(div_clk),
        .reset_in_n(reset_n),
        .reset_n(div_reset_n)
    );

    tdc_capture capture (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .tdc_sign(tdc_sign),
        .tdc_q(tdc_q),
        .late(late),
        .taps(taps),
        .magnitude(magnitude),
        .saturated(saturated),
        .error(error),
        .error_negated(error_negated),
        .filter_error(filter_error),
        .filter_error_negated(filter_error_negated)
    );

    register_block registers (
        .clock(ref_clk),
        .reset_n(reset_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .fine(fine),
        .band_used(band),
        .gain_used(gain_used),
        .state(state),
        .lock(lock),
        .lost_lock(lost_lock),
        .cal_fail(cal_fail),
        .reg_rdata(reg_rdata),
        .ctrl(ctrl),
        .ndiv(div_n),
        .bandwidth(bandwidth),
        .lock_count(lock_count),
        .band(band_preset),
        .fine_preset(fine_preset),
        .fraction(fraction),
        .gain(gain_preset),
        .ndiv_changed(ndiv_changed)
    );

    sequencer control (
        .clock(ref_clk),
        .reset_n(reset_n),
        .enable(ctrl[0]),
        .restart(ndiv_changed),
        .auto_restart(ctrl[1]),
        .ref_gap(ref_gap),
        .ratio(div_n),
        .count_running(count_running),
        .skip_settle(ctrl[2]),
        .skip_search(ctrl[3]),
        .skip_norm(ctrl[4]),
        .band_override(ctrl[5]),
        .skip_acquire(ctrl[7]),
        .open_loop(ctrl[6]),
        .band_preset(band_preset),
        .fine_preset(fine_preset),
        .fraction(fraction),
        .gain_preset(gain_preset),
        .late(late),
        .error(error),
        .error_negated(error_negated),
        .magnitude(magnitude),
        .saturated(saturated),
        .fine(fine),
        .integrator_code(integrator_code),
        .count(count),
        .div_lost(div_lost),
        .loss(loss),
        .lock(locked),
        .state(state),
        .start(start),
        .user_start(user_start),
        .div_start(div_start),
        .cal_fail(cal_fail),
        .restarting(restarting),
        .run(run),
        .acquire(acquire),
        .steady(steady),
        .pull_in(pull_in),
        .tracking(tracking),
        .in_track(in_track),
        .load(load),
        .load_value(load_value),
        .adjust(adjust),
        .adjust_quarters(adjust_quarters),
        .offset(offset),
        .band(band),
        .count_enable(count_enable),
        .frequency_error(frequency_error),
        .frequency_good(frequency_good),
        .gain_used(gain_used)
    );

    cycle_counter counter (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .div_clk(div_clk),
        .div_reset_n(div_reset_n),
        .enable(count_enable),
        .count(count),
        .running(count_running)
    );

    clock_monitor monitor (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .div_clk(div_clk),
        .div_reset_n(div_reset_n),
        .restarting(restarting),
        .div_lost(div_lost),
        .ref_lost(ref_lost),
        .ref_gap(ref_gap)
    );

    loop_gain gains (
        .clock(ref_clk),
        .reset_n(reset_n),
        .bandwidth(bandwidth),
        .gain(gain_used),
        .alpha(alpha),
        .alpha_negated(alpha_negated),
        .rho(rho),
        .blend(blend),
        .blend_acquire(blend_acquire),
        .blend_slew(blend_slew)
    );


    pi_filter filter (
        .clock(ref_clk),
        .reset_n(reset_n),
        .run(run),
        .acquire(acquire),
        .steady(steady),
        .saturated(saturated),
        .pull_in(pull_in),
        .load(load),
        .load_value(load_value),
        .adjust(adjust),
        .adjust_quarters(adjust_quarters),
        .offset(offset),
        .error(filter_error),
        .error_negated(filter_error_negated),
        .alpha_negated(alpha_negated),
        .rho(rho),
        .blend(blend),
        .blend_acquire(blend_acquire),
        .blend_slew(blend_slew),
        .fine(fine),
        .integrator_code(integrator_code),
        .fine_therm(fine_therm),
        .fine_bin(fine_bin)
    );

    lock_detector detector (
        .clock(ref_clk),
        .reset_n(reset_n),
        .restart(user_start),
        .new_ratio(ndiv_changed),
        .tracking(tracking),
        .in_track(in_track),
        .cal_fail(cal_fail),
        .clock_lost(div_lost || ref_gap),
        .frequency_error(frequency_error),
        .frequency_good(frequency_good),
        .magnitude(magnitude),
        .saturated(saturated),
        .fine(fine),
        .lock_count(lock_count),
        .loss(loss),
        .lock(locked),
        .lost_lock(lost_flag)
    );

    // a stopped reference stops every ref_clk flop, so the watchdog's flag gates the outputs
    assign lock = locked && !ref_lost;
    assign lost_lock = lost_flag || (locked && ref_lost);

endmodule
