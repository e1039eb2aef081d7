`timescale 1ps/1ps

module track_control (
    input  logic                clock,
    input  logic                reset_n,
    input  logic                enable,
    input  logic                start,
    input  logic                abort,
    input  logic                step_enable,
    input  logic                active,
    input  logic                preset_entry,
    input  logic                loss,
    input  logic                lock,
    input  logic                run,
    input  logic signed [7:0]   error,
    input  logic [5:0]          magnitude,
    input  logic [7:0]          fine,
    input  logic [7:0]          integrator_code,
    input  logic [5:0]          band_code,
    input  logic [7:0]          gain_used,
    input  logic [7:0]          pitch_start,
    input  logic [9:0]          count,
    input  logic                count_running,
    input  logic                table_load,
    input  logic [5:0]          band_home,
    input  logic [7:0]          nominal_down,
    input  logic [7:0]          nominal_up,
    input  logic                stepped_down,
    input  logic                stepped_up,
    output logic [7:0]          pitch_down,
    output logic [7:0]          pitch_up,
    output logic                timed_out,
    output logic                hop_hold,
    output logic                pull_in,
    output logic                band_write,
    output logic [5:0]          band_value,
    output logic                adjust,
    output logic signed [11:0]  adjust_quarters,
    output logic signed [7:0]   offset,
    output logic                count_enable,
    output logic                frequency_error,
    output logic                frequency_good
);

    localparam int TRACK_WINDOW = 1000;
    localparam int PITCH_HIGH = 191;

    // pitches of the eight band pairs around the calibrated band; pair p lies between bands p and p + 1
    logic [7:0]         pitch_table [0:7];
    logic [7:0]         pitch_measured;
    logic signed [6:0]  table_base;
    logic               table_set;

    logic               was_active;
    logic               first;
    logic               pulling;
    logic [7:0]         track_count;
    logic               count_seen;
    logic               count_still;
    logic [9:0]         count_read;
    logic [9:0]         window_cycle;
    logic [5:0]         slope_timer;
    logic [7:0]         snapshot [0:2];
    logic [1:0]         snapshots;
    logic signed [8:0]  slope_before;
    logic signed [9:0]  slope_bend;
    logic               slope_steady;

    logic               armed;
    logic [7:0]         hop_timer;
    logic               hop_down;
    logic signed [10:0] hop_anchor;
    logic signed [11:0] hop_step_anchor;
    logic signed [6:0]  hop_pair;
    logic               hop_steady;
    logic [7:0]         hop_pitch;
    logic signed [10:0] refined;
    logic signed [11:0] refined_step;
    logic [7:0]         pitch_refined;
    logic               hop_check;
    logic [2:0]         hop_cycle;
    logic [16:0]        hop_reference_negated;
    logic signed [16:0] hop_slope_scaled;
    logic signed [16:0] hop_correction;
    logic signed [16:0] hop_codes;
    logic               correction_high;
    logic               correction_low;
    logic               codes_high;
    logic               codes_low;

    function automatic logic signed [11:0] quarters(input logic signed [9:0] codes);
        return {codes, 2'b00};
    endfunction

    // the table's entry for a pair, the nearest held one outside it
    function automatic logic [2:0] pair_index(input logic signed [6:0] pair, input logic signed [6:0] base);
        logic signed [6:0] offset_in;
        offset_in = pair - base;
        return (offset_in < 0) ? 3'd0 : (offset_in > 7'sd7) ? 3'd7 : offset_in[2:0];
    endfunction

    function automatic logic pair_held(input logic signed [6:0] pair, input logic signed [6:0] base);
        return (pair - base >= 0) && (pair - base <= 7'sd7);
    endfunction

    // an addend plus the gain times the error, modulo 2^17, as one carry-save sum. The error is odd
    // and within 64 of zero, {s, s, x, 1}, so the product is the gain, five rows shifted by x and a
    // row of -64 s
    function automatic logic [16:0] gain_times_error(input logic [16:0] addend, input logic [7:0] gain,
                                                     input logic signed [7:0] factor);
        logic [16:0] rows [0:8];
        logic [16:0] sums [0:6];
        logic [16:0] carries [0:6];
        rows[0] = addend;
        rows[1] = {16'd0, factor[7]};
        rows[2] = {9'd0, gain};
        for (int j = 0; j < 5; j++)
            rows[3 + j] = factor[1 + j] ? {9'd0, gain} << (1 + j) : 17'd0;
        rows[8] = factor[7] ? ~({9'd0, gain} << 6) : 17'd0;
        for (int k = 0; k < 3; k++) begin
            sums[k] = rows[3 * k] ^ rows[3 * k + 1] ^ rows[3 * k + 2];
            carries[k] = ((rows[3 * k] & rows[3 * k + 1]) | (rows[3 * k] & rows[3 * k + 2])
                          | (rows[3 * k + 1] & rows[3 * k + 2])) << 1;
        end
        sums[3] = sums[0] ^ carries[0] ^ sums[1];
        carries[3] = ((sums[0] & carries[0]) | (sums[0] & sums[1]) | (carries[0] & sums[1])) << 1;
        sums[4] = carries[1] ^ sums[2] ^ carries[2];
        carries[4] = ((carries[1] & sums[2]) | (carries[1] & carries[2]) | (sums[2] & carries[2])) << 1;
        sums[5] = sums[3] ^ carries[3] ^ sums[4];
        carries[5] = ((sums[3] & carries[3]) | (sums[3] & sums[4]) | (carries[3] & sums[4])) << 1;
        sums[6] = sums[5] ^ carries[5] ^ carries[4];
        carries[6] = ((sums[5] & carries[5]) | (sums[5] & carries[4]) | (carries[5] & carries[4])) << 1;
        return sums[6] + carries[6];
    endfunction

    function automatic logic [7:0] bounded(input logic signed [11:0] value);
        return (value < 12'sd32) ? 8'd32 : (value > 12'(PITCH_HIGH)) ? 8'(PITCH_HIGH) : value[7:0];
    endfunction

    assign first = active && !was_active;
    assign pull_in = pulling && active;
    assign timed_out = active && step_enable && run && !lock && track_count == 8'd254;

    assign pitch_down = pitch_table[pair_index($signed({1'b0, band_code}) - 7'sd1, table_base)];
    assign pitch_up = pitch_table[pair_index($signed({1'b0, band_code}), table_base)];

    assign count_still = count_seen && !count_running;
    assign count_read = count_seen ? count : 10'd0;

    // a hop's pitch from the integrator 128 cycles on, less the drift it carried before the hop
    // the integrator and drift at the hop, with the pitch used, are summed at the hop, so each
    // reading is one subtraction from the integrator
    assign refined = hop_down ? hop_anchor - $signed({3'd0, integrator_code})
                              : $signed({3'd0, integrator_code}) - hop_anchor;
    // a refinement moves the pitch used by 8 codes at most, since the loop is still settling from
    // the hop's own phase transient when it is read
    assign refined_step = hop_down ? hop_step_anchor - $signed({4'd0, integrator_code})
                                   : $signed({4'd0, integrator_code}) - hop_step_anchor;
    assign pitch_refined = bounded((refined_step > 12'sd8) ? $signed({4'd0, hop_pitch}) + 12'sd8
                                   : (refined_step < -12'sd8) ? $signed({4'd0, hop_pitch}) - 12'sd8
                                   : 12'(refined));

    assign slope_before = $signed({1'b0, snapshot[0]}) - $signed({1'b0, snapshot[2]});

    // a slope whose two halves differ by over 4 codes is still bending, so the hop after it is not read
    assign slope_bend = $signed({2'b00, snapshot[0]}) - 10'sd2 * $signed({2'b00, snapshot[1]}) + $signed({2'b00, snapshot[2]});
    assign slope_steady = (snapshots == 2'd3) && slope_bend >= -10'sd4 && slope_bend <= 10'sd4;

    // a hop over a pair not yet measured holds the loop, reads the pitch's error from the phase
    // slope a cycle later and moves the integrator by it, then runs the ring as far off the other
    // way for the four cycles it ran wrong, since a bit-4 or bit-5 carry can lie 50 codes off its
    // neighbours
    assign hop_hold = hop_check;
    assign hop_slope_scaled = $signed(gain_times_error(hop_reference_negated, gain_used, error));
    assign hop_correction = hop_slope_scaled >>> 2;
    assign hop_codes = hop_correction >>> 2;

    // the clamps at 764 quarter codes and 63 codes, as bit tests, since the correction is read on
    // the cycle its product is formed
    assign correction_high = !hop_correction[16] && (|hop_correction[15:10] || hop_correction[9:0] > 10'd764);
    assign correction_low = hop_correction[16] && !(&hop_correction[15:10] && hop_correction[9:0] >= 10'd260);
    assign codes_high = !hop_codes[16] && |hop_codes[15:6];
    assign codes_low = hop_codes[16] && !(&hop_codes[15:6] && |hop_codes[5:0]);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            for (int k = 0; k < 8; k++)
                pitch_table[k] <= 8'd87;
            pitch_measured <= 8'd0;
            table_base <= 7'sd28;
            table_set <= 1'b0;
            was_active <= 1'b0;
            pulling <= 1'b0;
            track_count <= 8'd0;
            count_seen <= 1'b0;
            window_cycle <= 10'd0;
            slope_timer <= 6'd0;
            for (int k = 0; k < 3; k++)
                snapshot[k] <= 8'd0;
            snapshots <= 2'd0;
            armed <= 1'b0;
            hop_timer <= 8'd0;
            hop_down <= 1'b0;
            hop_anchor <= 11'sd0;
            hop_step_anchor <= 12'sd0;
            hop_pair <= 7'sd0;
            hop_steady <= 1'b0;
            hop_pitch <= 8'd87;
            hop_check <= 1'b0;
            hop_cycle <= 3'd0;
            hop_reference_negated <= 17'd0;
            band_write <= 1'b0;
            band_value <= 6'd32;
            adjust <= 1'b0;
            adjust_quarters <= 12'sd0;
            offset <= 8'sd0;
            count_enable <= 1'b0;
            frequency_error <= 1'b0;
            frequency_good <= 1'b0;
        end else begin
            band_write <= 1'b0;
            adjust <= 1'b0;
            adjust_quarters <= 12'sd0;
            frequency_error <= 1'b0;
            frequency_good <= 1'b0;
            was_active <= active && enable && !start;
            if (count_running)
                count_seen <= 1'b1;
            if (!active)
                track_count <= 8'd0;

            // read 128 cycles after the hop, so it is formed on the cycles after it
            hop_step_anchor <= hop_down ? 12'(hop_anchor) - $signed({4'd0, hop_pitch})
                                        : 12'(hop_anchor) + $signed({4'd0, hop_pitch});

            // a start reloads the table from the nominal pitch; a calibration loads its own readings
            if (start) begin
                for (int k = 0; k < 8; k++)
                    pitch_table[k] <= pitch_start;
                pitch_measured <= 8'd0;
                table_set <= 1'b0;
            end else if (table_load) begin
                table_base <= $signed({1'b0, band_home}) - 7'sd4;
                table_set <= 1'b1;
                // the pitch state reads each pitch at its own code, so a pair counts as measured
                // only once a hop has crossed it
                pitch_measured <= 8'd0;
                // a bit-0 step and a carry can differ by twice at ss, so each pair starts from the
                // measured pair of its own parity
                for (int k = 0; k < 8; k++)
                    if (k % 2 == 1)
                        pitch_table[k] <= stepped_down ? nominal_down : nominal_up;
                    else
                        pitch_table[k] <= stepped_up ? nominal_up : nominal_down;
            end

            if (abort) begin
                pulling <= 1'b0;
                armed <= 1'b0;
                hop_timer <= 8'd0;
                hop_check <= 1'b0;
                offset <= 8'sd0;
                count_enable <= 1'b0;
                if (preset_entry)
                    pulling <= 1'b1;
            end else if (preset_entry)
                pulling <= 1'b1;
            else if (active && step_enable) begin
                // a loss drops the hop, so its pair is checked on its next hop
                if (loss) begin
                    hop_check <= 1'b0;
                    hop_timer <= 8'd0;
                    offset <= 8'sd0;
                    count_enable <= 1'b0;
                end

                // a preset entry pulls in until the error first enters the lock window, for 16
                // cycles at most, so that a preset far off in frequency still reaches the integrator
                if (loss || (run && (magnitude <= 6'd3 || track_count == 8'd15)))
                    pulling <= 1'b0;

                if (lock || track_count == 8'd255)
                    track_count <= track_count;
                else if (run)
                    track_count <= track_count + 8'd1;

                // divided cycles over W reference cycles, read once the count is still
                if (first) begin
                    window_cycle <= 10'd1;
                    count_enable <= 1'b0;
                end else if (!loss) begin
                    window_cycle <= window_cycle + 10'd1;
                    if (window_cycle == 10'd3) begin
                        count_enable <= 1'b1;
                        count_seen <= 1'b0;
                    end else if (window_cycle == 10'(TRACK_WINDOW + 3))
                        count_enable <= 1'b0;
                    else if (window_cycle >= 10'(TRACK_WINDOW + 7) && (count_still || window_cycle == 10'(TRACK_WINDOW + 20))) begin
                        window_cycle <= 10'd0;
                        if (count_read >= 10'(TRACK_WINDOW - 1) && count_read <= 10'(TRACK_WINDOW + 1))
                            frequency_good <= 1'b1;
                        else
                            frequency_error <= 1'b1;
                    end
                end

                // integrator every 64 cycles for its slope over 128, restarted at entry and after each hop
                if (first || hop_timer == 8'd1) begin
                    slope_timer <= 6'd0;
                    snapshot[0] <= integrator_code;
                    snapshots <= 2'd1;
                end else if (hop_timer == 8'd0) begin
                    slope_timer <= slope_timer + 6'd1;
                    if (slope_timer == 6'd63) begin
                        snapshot[0] <= integrator_code;
                        snapshot[1] <= snapshot[0];
                        snapshot[2] <= snapshot[1];
                        snapshots <= (snapshots == 2'd3) ? snapshots : snapshots + 2'd1;
                    end
                end

                // a preset entry has no measured pitch, so the table centres on its band
                if (first && !table_set) begin
                    table_base <= $signed({1'b0, band_code}) - 7'sd4;
                    table_set <= 1'b1;
                end

                // the pitch of the pair just crossed, and the unmeasured pair of its parity beyond it
                if (hop_timer != 8'd0 && !loss) begin
                    hop_timer <= hop_timer - 8'd1;
                    if (hop_timer == 8'd1 && hop_steady && pair_held(hop_pair, table_base)) begin
                        pitch_table[pair_index(hop_pair, table_base)] <= pitch_refined;
                        pitch_measured[pair_index(hop_pair, table_base)] <= 1'b1;
                        if (hop_down && pair_held(hop_pair - 7'sd2, table_base)
                            && !pitch_measured[pair_index(hop_pair - 7'sd2, table_base)])
                            pitch_table[pair_index(hop_pair - 7'sd2, table_base)] <= pitch_refined;
                        if (!hop_down && pair_held(hop_pair + 7'sd2, table_base)
                            && !pitch_measured[pair_index(hop_pair + 7'sd2, table_base)])
                            pitch_table[pair_index(hop_pair + 7'sd2, table_base)] <= pitch_refined;
                    end
                end

                // the error a cycle after the hop's reference is the pitch's error times K
                if (hop_check) begin
                    hop_cycle <= hop_cycle + 3'd1;
                    // the reference is kept times the gain and negated, so the slope's product is one
                    // carry-save sum
                    if (hop_cycle == 3'd2)
                        hop_reference_negated <= -(error * $signed({1'b0, gain_used}));
                    if (hop_cycle == 3'd3) begin
                        adjust <= 1'b1;
                        adjust_quarters <= correction_high ? 12'sd764 : correction_low ? -12'sd764 : 12'(hop_correction);
                        offset <= codes_high ? 8'sd63 : codes_low ? -8'sd63 : 8'(hop_codes);
                    end
                    // the refinement is bounded about the pitch the check leaves, not the one the
                    // hop took; the correction is read back from its register
                    if (hop_cycle == 3'd4)
                        hop_pitch <= bounded(hop_down ? $signed({4'd0, hop_pitch}) - (adjust_quarters >>> 2)
                                                      : $signed({4'd0, hop_pitch}) + (adjust_quarters >>> 2));
                    if (hop_cycle == 3'd7) begin
                        hop_check <= 1'b0;
                        offset <= 8'sd0;
                    end
                end

                // band hop 16 codes from a rail, armed on entry and rearmed 32 codes inside that. The
                // fine code decides, since a proportional term pinned at the rail would leave a phase
                // transient that the pitch read 128 cycles later still carries
                if (first || (fine >= 8'd48 && fine <= 8'd207))
                    armed <= 1'b1;
                if (run && armed && !loss && !first) begin
                    if (fine > 8'd239 && band_code != 6'd0) begin
                        armed <= 1'b0;
                        band_write <= 1'b1;
                        band_value <= band_code - 6'd1;
                        adjust <= 1'b1;
                        adjust_quarters <= quarters(-$signed({2'b00, pitch_down}));
                        hop_down <= 1'b1;
                        hop_check <= !pair_held($signed({1'b0, band_code}) - 7'sd1, table_base)
                                     || !pitch_measured[pair_index($signed({1'b0, band_code}) - 7'sd1, table_base)];
                        hop_cycle <= 3'd0;
                        hop_pitch <= pitch_down;
                        hop_anchor <= $signed({3'd0, integrator_code}) + slope_before;

                        hop_pair <= $signed({1'b0, band_code}) - 7'sd1;
                        hop_steady <= slope_steady;
                        hop_timer <= 8'd128;
                    end else if (fine < 8'd16 && band_code != 6'd63) begin
                        armed <= 1'b0;
                        band_write <= 1'b1;
                        band_value <= band_code + 6'd1;
                        adjust <= 1'b1;
                        adjust_quarters <= quarters($signed({2'b00, pitch_up}));
                        hop_down <= 1'b0;
                        hop_check <= !pair_held($signed({1'b0, band_code}), table_base)
                                     || !pitch_measured[pair_index($signed({1'b0, band_code}), table_base)];
                        hop_cycle <= 3'd0;
                        hop_pitch <= pitch_up;
                        hop_anchor <= $signed({3'd0, integrator_code}) + slope_before;

                        hop_pair <= $signed({1'b0, band_code});
                        hop_steady <= slope_steady;
                        hop_timer <= 8'd128;
                    end
                end
            end
        end

endmodule
