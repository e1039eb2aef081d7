`timescale 1ps/1ps

module sequencer
    import euclase_registers::*;
(
    input  logic                clock,
    input  logic                reset_n,
    input  logic                enable,
    input  logic                restart,
    input  logic                auto_restart,
    input  logic                ref_gap,
    input  logic [4:0]          ratio,
    input  logic                count_running,
    input  logic                skip_settle,
    input  logic                skip_search,
    input  logic                skip_norm,
    input  logic                band_override,
    input  logic                skip_acquire,
    input  logic                open_loop,
    input  logic [5:0]          band_preset,
    input  logic [7:0]          fine_preset,
    input  logic [7:0]          fraction,
    input  logic [7:0]          gain_preset,
    input  logic                late,
    input  logic [5:0]          magnitude,
    input  logic                saturated,
    input  logic [7:0]          fine,
    input  logic [7:0]          integrator_code,
    input  logic [9:0]          count,
    input  logic                div_lost,
    input  logic                loss,
    input  logic                lock,
    output logic [3:0]          state,
    output logic                start,
    output logic                user_start,
    output logic                div_start,
    output logic                cal_fail,
    output logic                restarting,
    output logic                run,
    output logic                acquire,
    output logic                pull_in,
    output logic                tracking,
    output logic                in_track,
    output logic                load,
    output logic [15:0]         load_value,
    output logic                adjust,
    output logic signed [11:0]  adjust_quarters,
    output logic signed [7:0]   offset,
    output logic [5:0]          band,
    output logic                count_enable,
    output logic                frequency_error,
    output logic                frequency_good,
    output logic [7:0]          gain_used
);

    localparam int SEARCH_WINDOW = 64;
    localparam int TRACK_WINDOW = 1000;
    localparam int WALKS = 3;
    localparam int ACQUIRE_CYCLES = 511;
    localparam int PITCH_CYCLES = 128;
    localparam int PITCH_LAST_START = 112;
    localparam int PITCH_LOW = 32;
    localparam int PITCH_HIGH = 191;

    typedef enum logic [2:0] {
        PART_PLUS,
        PART_MINUS,
        PART_GAP,
        PART_CENTRE,
        PART_HOME,
        PART_STEP,
        PART_END
    } part_t;

    logic               enable_previous;
    logic               loop_on;
    logic               hop_check;
    logic               hop_hold;
    logic [2:0]         hop_cycle;
    logic signed [16:0] hop_codes;
    logic signed [7:0]  hop_reference;
    logic signed [7:0]  hop_slope_now;
    logic signed [16:0] hop_correction;
    logic               gap_previous;
    logic               count_seen;
    logic               count_still;
    logic [9:0]         count_read;
    logic               search_read;
    logic [7:0]         pitch_start;
    logic [7:0]         codes_per_count;
    logic [8:0]         acquire_cycles;
    logic [7:0]         pitch_cycles;
    logic               measured_down;
    logic               measured_up;
    logic [1:0]         planned_log;
    logic [3:0]         home_end;
    logic               realign;
    logic               walk_realign;
    logic [1:0]         blank_count;
    logic               valid;
    logic signed [7:0]  error;
    logic signed [7:0]  moved;
    logic               moved_far;
    logic               moved_some;
    logic               near;

    logic [4:0]         settle_count;
    logic [2:0]         search_bit;
    logic [6:0]         search_cycle;
    logic [5:0]         band_found;
    logic               keep;
    logic [5:0]         trial;
    logic signed [15:0] search_fine;

    logic [3:0]         acquire_count;
    logic [3:0]         walk_count;
    logic [1:0]         walks;
    logic               normalised;
    logic [7:0]         track_count;
    logic               pulling;

    part_t              part;
    logic [6:0]         cycle;
    logic               pending;
    logic [6:0]         pending_cycles;
    logic signed [7:0]  reference;
    logic [5:0]         step;
    logic signed [16:0] slope_plus;
    logic signed [16:0] slope_minus;
    logic signed [16:0] slope_home;
    logic               lowered;
    logic               finished_lowered;
    logic [6:0]         cycles_plus;
    logic [6:0]         cycles_minus;
    logic [3:0]         pairs;
    logic [4:0]         tries;
    logic [19:0]        slope_sum;
    logic [7:0]         pitch_down;
    logic [7:0]         pitch_up;

    // pitches of the eight band pairs around the calibrated band; pair p lies between bands p and p + 1
    logic [7:0]         pitch_table [0:7];
    logic [7:0]         pitch_measured;
    logic signed [6:0]  table_base;
    logic               table_set;

    logic [5:0]         band_code;
    logic [5:0]         band_home;
    logic               stepped_down;
    logic               stepped_up;
    logic               armed;
    logic [7:0]         hop_timer;
    logic               hop_down;
    logic [7:0]         hop_from;
    logic signed [8:0]  hop_slope;
    logic signed [6:0]  hop_pair;
    logic signed [8:0]  slope_before;
    logic signed [9:0]  slope_bend;
    logic               slope_steady;
    logic               hop_steady;

    logic               was_track;
    logic               track_first;
    logic [9:0]         window_cycle;
    logic [5:0]         slope_timer;
    logic [7:0]         snapshot [0:2];
    logic [1:0]         snapshots;

    logic [19:0]        dividend;
    logic [15:0]        divisor;
    logic [19:0]        quotient;
    logic signed [16:0] slope;
    logic [7:0]         headroom;
    logic [5:0]         step_first;
    logic signed [17:0] slope_total;
    logic signed [17:0] slope_span;
    logic [17:0]        total_magnitude;
    logic [23:0]        correction_magnitude;
    logic signed [11:0] correction;
    logic [2:0]         segment;
    logic               segment_down;
    logic [1:0]         centred;
    logic [1:0]         retries;
    logic [8:0]         nominal_down;
    logic [8:0]         nominal_up;
    logic [8:0]         nominal;
    logic [7:0]         room;
    logic [7:0]         move;
    logic [7:0]         segment_move;
    logic [1:0]         segment_log;
    logic               short_retry;
    logic [7:0]         first_step_down;
    logic [7:0]         first_step_up;
    logic [7:0]         first_step;
    logic [7:0]         step_size;
    logic [7:0]         shortfall;
    logic [5:0]         bias;
    logic [5:0]         segment_bias;
    logic               biased;
    logic [3:0]         blocks;
    logic [5:0]         span;
    logic [6:0]         segment_end;
    logic [2:0]         block_cycle;
    logic [3:0]         blocks_done;
    logic signed [26:0] shift;
    logic signed [11:0] measured;
    logic [8:0]         retry_shift;
    logic signed [10:0] refined;
    logic [7:0]         pitch_refined;
    logic [7:0]         hop_pitch;
    logic signed [11:0] refined_step;

    function automatic logic signed [11:0] quarters(input logic signed [9:0] codes);
        return {codes, 2'b00};
    endfunction

    // a returning reference and a failed calibration with auto_restart run the sequence again,
    // keeping lost_lock, which only a start from the registers clears
    assign user_start = enable && (!enable_previous || restart);
    assign start = user_start || (enable && ((gap_previous && !ref_gap) || (auto_restart && cal_fail)));

    // the count is read once the counter, seen running in the window, is seen stopped; a counter
    // never seen running had no divided clock
    assign count_still = count_seen && !count_running;
    assign count_read = count_seen ? count : 10'd0;
    assign search_read = state == SEARCH && search_cycle >= 7'd67 && (count_still || search_cycle == 7'd99);

    // the divider restarts when the search ends, so acquire starts near zero phase
    assign realign = enable && !start && !ref_gap && !open_loop
                     && ((search_read && search_bit == 3'd0) || walk_realign);

    // band pitch and fine codes per search count at N x 50 MHz, geometric means over the final
    // ring's band tables at tt, ss and ff
    always_comb
        case (ratio)
            5'd8: begin pitch_start = 8'd146; codes_per_count = 8'd101; end
            5'd9: begin pitch_start = 8'd133; codes_per_count = 8'd94; end
            5'd10: begin pitch_start = 8'd118; codes_per_count = 8'd87; end
            5'd11: begin pitch_start = 8'd112; codes_per_count = 8'd81; end
            5'd12: begin pitch_start = 8'd106; codes_per_count = 8'd77; end
            5'd13: begin pitch_start = 8'd101; codes_per_count = 8'd71; end
            5'd14: begin pitch_start = 8'd96; codes_per_count = 8'd69; end
            5'd15: begin pitch_start = 8'd92; codes_per_count = 8'd65; end
            default: begin pitch_start = 8'd87; codes_per_count = 8'd61; end
        endcase
    assign valid = (blank_count == 2'd0);
    assign error = late ? $signed({2'b00, magnitude}) : -$signed({2'b00, magnitude});
    assign near = (magnitude <= 6'd8);
    assign moved = error - reference;
    assign moved_far = (moved >= 8'sd24) || (moved <= -8'sd24);
    assign moved_some = (moved >= 8'sd8) || (moved <= -8'sd8);

    assign restarting = start || realign || !valid;
    assign acquire = (state == ACQUIRE);
    assign pull_in = pulling && state == TRACK;
    assign loop_on = (state == ACQUIRE || state == TRACK || (state == PITCH && part == PART_CENTRE))
                     && !open_loop && valid && !div_lost;
    assign in_track = (state == TRACK) && !cal_fail;
    assign tracking = loop_on && in_track;
    assign run = loop_on && !hop_hold;

    // a hop over a pair not yet measured holds the loop, reads the pitch's error from the phase
    // slope a cycle later and moves the integrator by it, then runs the ring as far off the other
    // way for the three cycles it ran wrong, since a bit-4 or bit-5 carry can lie 50 codes off its
    // neighbours
    assign hop_hold = hop_check;
    assign hop_slope_now = error - hop_reference;
    assign hop_correction = ($signed(hop_slope_now) * $signed({1'b0, gain_used})) >>> 2;
    assign hop_codes = hop_correction >>> 2;

    // one shared divider: slopes of the normalisation and pitch, the drift correction and the gain
    always_comb begin
        dividend = 20'd0;
        divisor = 16'd1;
        if (pending) begin
            dividend = {5'd0, (moved[7] ? -moved : moved), 8'd0};
            divisor = {9'd0, pending_cycles};
        end else if (state == NORMALISE && part == PART_GAP && cycle == 7'd2) begin
            dividend = (correction_magnitude[23:20] != 4'd0) ? 20'hfffff : correction_magnitude[19:0];
            divisor = slope_span[15:0];
        end else if (state == NORMALISE && part == PART_END) begin
            dividend = {1'b0, step, 13'd0};
            divisor = slope_sum[18:3];
        end
        quotient = (divisor == 16'd0) ? 20'hfffff : dividend / divisor;
    end

    assign slope = moved[7] ? -$signed({1'b0, quotient[15:0]}) : $signed({1'b0, quotient[15:0]});

    assign headroom = (integrator_code < 8'd128) ? integrator_code : 8'd255 - integrator_code;
    always_comb begin
        step_first = 6'd63;
        if ({2'b00, step_first} > headroom)
            step_first = headroom[5:0];
        if ({2'b00, step_first} > ({2'b00, gain_preset[7:2]} + {3'b000, gain_preset[7:3]}))
            step_first = gain_preset[7:2] + {1'b0, gain_preset[7:3]};
        if (step_first == 6'd0)
            step_first = 6'd1;
    end

    // drift over one pair moves the held integrator by D (s+ + s-) / (s- - s+), in quarter codes
    assign slope_total = slope_plus + slope_minus;
    assign slope_span = slope_minus - slope_plus;
    assign total_magnitude = slope_total[17] ? -slope_total : slope_total;
    assign correction_magnitude = {step * total_magnitude, 2'b00};
    assign correction = (quotient > 20'd800) ? (slope_total[17] ? -12'sd800 : 12'sd800)
                        : (slope_total[17] ? -$signed({2'b00, quotient[9:0]}) : $signed({2'b00, quotient[9:0]}));

    // a segment's pitch from its move and its phase step over 2^n cycles against the home slope,
    // (s - s0) / 2K codes with s in Q8 half steps a cycle and K = 8 / G
    assign shift = ($signed({moved, 8'd0}) - slope_home * $signed({1'b0, span})) * $signed({1'b0, gain_used});
    assign measured = segment_down ? $signed({4'd0, segment_move}) + $signed({4'd0, segment_bias, 2'b00})
                                     - 12'(shift >>> (12 + segment_log))
                                   : $signed({4'd0, segment_move}) + $signed({4'd0, segment_bias, 2'b00})
                                     + 12'(shift >>> (12 + segment_log));

    // the second step each way lasts as long as its first step's phase allows, about 16 steps
    assign first_step = segment_down ? first_step_down : first_step_up;
    assign step_size = moved[7] ? -moved : moved;

    // the second step moves by the first one's reading, so its phase step stays small and it runs
    // eight cycles, or four blocks when biased, which dilutes the detector's wide first code; the
    // home slope is read over about twice the step's length
    always_comb begin
        planned_log = (segment < 3'd2 || short_retry) ? 2'd0 : 2'd3;
        if (bias != 6'd0 && planned_log > 2'd2)
            planned_log = 2'd2;
        home_end = (planned_log == 2'd0) ? 4'd4 : (planned_log == 2'd1) ? 4'd6 : 4'd9;
    end

    // a move clamped at the rail is made up by an offset of the other sign for the four cycles
    // before the step, so the phase step stays small and its reading hardly depends on K
    assign shortfall = (nominal > {1'b0, move}) ? nominal[7:0] - move : 8'd0;
    assign bias = ((shortfall + 8'd3) >> 2 > {2'b00, room}) ? room[5:0] : 6'((shortfall + 8'd3) >> 2);
    // a biased step repeats as 2^n blocks of four offset cycles and one step cycle
    assign biased = (segment_bias != 6'd0);
    assign blocks = 4'(1 << segment_log);
    assign span = biased ? {blocks, 2'b00} + {2'b00, blocks} : {2'b00, blocks};
    assign segment_end = {1'b0, span} + 7'd2;

    // a step moves the integrator by its direction's nominal pitch or as far as the rail allows
    assign segment_down = !segment[0];
    assign nominal = segment_down ? nominal_down : nominal_up;
    assign room = segment_down ? integrator_code : 8'd255 - integrator_code;
    assign move = ({1'b0, room} < nominal) ? room : nominal[7:0];

    // a step that saturates is taken again with its move shifted by 13 TDC steps of phase
    assign retry_shift = ({1'b0, gain_used} * 9'd13) >> 3 > 9'd64 ? 9'd64 : ({1'b0, gain_used} * 9'd13) >> 3;

    // the table's entry for a pair, the nearest held one outside it
    function automatic logic [2:0] pair_index(input logic signed [6:0] pair, input logic signed [6:0] base);
        logic signed [6:0] offset_in;
        offset_in = pair - base;
        return (offset_in < 0) ? 3'd0 : (offset_in > 7'sd7) ? 3'd7 : offset_in[2:0];
    endfunction

    function automatic logic pair_held(input logic signed [6:0] pair, input logic signed [6:0] base);
        return (pair - base >= 0) && (pair - base <= 7'sd7);
    endfunction

    function automatic logic [7:0] bounded(input logic signed [11:0] value);
        return (value < 12'sd32) ? 8'd32 : (value > 12'(PITCH_HIGH)) ? 8'(PITCH_HIGH) : value[7:0];
    endfunction

    assign pitch_down = pitch_table[pair_index($signed({1'b0, band_code}) - 7'sd1, table_base)];
    assign pitch_up = pitch_table[pair_index($signed({1'b0, band_code}), table_base)];

    // a hop's pitch from the integrator 128 cycles on, less the drift it carried before the hop
    assign refined = hop_down ? $signed({3'd0, hop_from}) - $signed({3'd0, integrator_code}) + hop_slope
                              : $signed({3'd0, integrator_code}) - $signed({3'd0, hop_from}) - hop_slope;
    // a refinement moves the pitch used by 8 codes at most, since the loop is still settling from
    // the hop's own phase transient when it is read
    assign refined_step = 12'(refined) - $signed({4'd0, hop_pitch});
    assign pitch_refined = bounded((refined_step > 12'sd8) ? $signed({4'd0, hop_pitch}) + 12'sd8
                                   : (refined_step < -12'sd8) ? $signed({4'd0, hop_pitch}) - 12'sd8
                                   : 12'(refined));

    assign track_first = (state == TRACK) && !was_track;
    assign slope_before = $signed({1'b0, snapshot[0]}) - $signed({1'b0, snapshot[2]});

    // a slope whose two halves differ by over 4 codes is still bending, so the hop after it is not read
    assign slope_bend = $signed({2'b00, snapshot[0]}) - 10'sd2 * $signed({2'b00, snapshot[1]}) + $signed({2'b00, snapshot[2]});
    assign slope_steady = (snapshots == 2'd3) && slope_bend >= -10'sd4 && slope_bend <= 10'sd4;

    // a band is kept while it runs at least as fast as the target; the last count sets the fine
    // code, one pitch lower if its band was not kept
    assign keep = (count_read >= 10'(SEARCH_WINDOW));
    assign trial = band_found | (6'd1 << search_bit);
    assign search_fine = 16'sd128 - (($signed({6'd0, count_read}) - 16'sd64) * $signed({8'd0, codes_per_count}))
                         - (keep ? 16'sd0 : $signed({8'd0, pitch_start}));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            enable_previous <= 1'b0;
            gap_previous <= 1'b0;
            walk_realign <= 1'b0;
            hop_check <= 1'b0;
            hop_cycle <= 3'd0;
            hop_reference <= 8'sd0;
            count_seen <= 1'b0;
            acquire_cycles <= 9'd0;
            pitch_cycles <= 8'd0;
            measured_down <= 1'b0;
            measured_up <= 1'b0;
            div_start <= 1'b0;
            cal_fail <= 1'b0;
            blank_count <= 2'd0;
            load <= 1'b0;
            load_value <= {8'd128, 8'd0};
            adjust <= 1'b0;
            adjust_quarters <= 12'sd0;
            offset <= 8'sd0;
            band_code <= 6'd32;
            band <= 6'd32;
            band_home <= 6'd32;
            stepped_down <= 1'b0;
            stepped_up <= 1'b0;
            segment <= 3'd0;
            centred <= 2'd0;
            retries <= 2'd0;
            nominal_down <= 9'd87;
            nominal_up <= 9'd87;
            segment_move <= 8'd0;
            segment_log <= 2'd0;
            segment_bias <= 6'd0;
            block_cycle <= 3'd0;
            blocks_done <= 4'd0;
            short_retry <= 1'b0;
            first_step_down <= 8'd0;
            first_step_up <= 8'd0;
            count_enable <= 1'b0;
            frequency_error <= 1'b0;
            frequency_good <= 1'b0;
            gain_used <= 8'h35;
            settle_count <= 5'd0;
            search_bit <= 3'd5;
            search_cycle <= 7'd0;
            band_found <= 6'd0;
            acquire_count <= 4'd0;
            walk_count <= 4'd0;
            walks <= 2'd0;
            normalised <= 1'b0;
            track_count <= 8'd0;
            pulling <= 1'b0;
            part <= PART_PLUS;
            cycle <= 7'd0;
            pending <= 1'b0;
            pending_cycles <= 7'd1;
            reference <= 8'sd0;
            step <= 6'd1;
            slope_plus <= 17'sd0;
            slope_minus <= 17'sd0;
            slope_home <= 17'sd0;
            lowered <= 1'b0;
            finished_lowered <= 1'b0;
            cycles_plus <= 7'd0;
            cycles_minus <= 7'd0;
            pairs <= 4'd0;
            tries <= 5'd0;
            slope_sum <= 20'd0;
            for (int k = 0; k < 8; k++)
                pitch_table[k] <= 8'd87;
            pitch_measured <= 8'd0;
            table_base <= 7'sd28;
            table_set <= 1'b0;
            armed <= 1'b0;
            hop_timer <= 8'd0;
            hop_down <= 1'b0;
            hop_from <= 8'd0;
            hop_pitch <= 8'd87;
            hop_steady <= 1'b0;
            hop_slope <= 9'sd0;
            hop_pair <= 7'sd0;
            was_track <= 1'b0;
            window_cycle <= 10'd0;
            slope_timer <= 6'd0;
            for (int k = 0; k < 3; k++)
                snapshot[k] <= 8'd0;
            snapshots <= 2'd0;
        end else begin
            enable_previous <= enable;
            gap_previous <= ref_gap;
            walk_realign <= 1'b0;
            div_start <= start || realign;

            // each window's count is known still only after the counter was seen running in it
            if (count_running)
                count_seen <= 1'b1;
            if (state != ACQUIRE)
                acquire_cycles <= 9'd0;

            // the pitch state starts from the band it enters in and the nominal pitch at N
            if (state != PITCH) begin
                pitch_cycles <= 8'd0;
                measured_down <= 1'b0;
                measured_up <= 1'b0;
                centred <= 2'd0;
                retries <= 2'd0;
                band_home <= band_code;
                stepped_down <= (band_code != 6'd0);
                stepped_up <= (band_code != 6'd63);
                segment <= (band_code != 6'd0) ? 3'd0 : 3'd1;
                nominal_down <= {1'b0, pitch_start};
                nominal_up <= {1'b0, pitch_start};
            end

            // the band reaches the ring with the integrator's move, a cycle after the decision
            band <= band_code;
            load <= 1'b0;
            adjust <= 1'b0;
            adjust_quarters <= 12'sd0;
            frequency_error <= 1'b0;
            frequency_good <= 1'b0;
            was_track <= (state == TRACK) && enable && !start;

            // the results of the restart edge and the two after it are stale or unanswered
            if (start || realign)
                blank_count <= 2'd3;
            else if (blank_count != 2'd0)
                blank_count <= blank_count - 2'd1;

            // idle follows the presets, so the ring runs at them before the loop starts
            if (!enable) begin
                state <= IDLE;
                offset <= 8'sd0;
                count_enable <= 1'b0;
                band_code <= band_preset;
                load <= 1'b1;
                load_value <= {fine_preset, fraction};
            end else if (start) begin
                cal_fail <= 1'b0;
                walks <= 2'd0;
                normalised <= 1'b0;
                gain_used <= gain_preset;
                for (int k = 0; k < 8; k++)
                    pitch_table[k] <= pitch_start;
                pitch_measured <= 8'd0;
                table_set <= 1'b0;
                offset <= 8'sd0;
                count_enable <= 1'b0;
                pending <= 1'b0;
                settle_count <= 5'd0;
                acquire_count <= 4'd0;
                walk_count <= 4'd0;
                track_count <= 8'd0;
                pulling <= 1'b0;
                armed <= 1'b0;
                hop_timer <= 7'd0;
                hop_check <= 1'b0;
                band_code <= (skip_search || band_override) ? band_preset : 6'd32;
                load <= 1'b1;
                // the counter's enable stays low four cycles before a search, so no track count leaks in
                if (!skip_settle) begin
                    state <= SETTLE;
                    load_value <= {8'd128, 8'd0};
                end else if (!(skip_search || band_override)) begin
                    state <= SETTLE;
                    settle_count <= 5'd16;
                    load_value <= {8'd128, 8'd0};
                end else begin
                    state <= skip_acquire ? TRACK : ACQUIRE;
                    pulling <= skip_acquire;
                    load_value <= {fine_preset, fraction};
                end
            end else if (ref_gap) begin
                // a count or a calibration taken across a reference gap is wrong, so the sequence
                // waits in settle and starts again when the reference returns
                state <= SETTLE;
                settle_count <= 5'd0;
                count_enable <= 1'b0;
                offset <= 8'sd0;
                pending <= 1'b0;
            end else if (open_loop) begin
                load <= 1'b1;
                load_value <= {fine_preset, fraction};
            end else
                case (state)
                    SETTLE: begin
                        settle_count <= settle_count + 5'd1;
                        if (settle_count == 5'd19) begin
                            if (!(skip_search || band_override)) begin
                                state <= SEARCH;
                                band_found <= 6'd0;
                                band_code <= 6'd32;
                                search_bit <= 3'd5;
                                search_cycle <= 7'd0;
                                count_enable <= 1'b1;
                                count_seen <= 1'b0;
                            end else begin
                                state <= skip_acquire ? TRACK : ACQUIRE;
                                pulling <= skip_acquire;
                                load <= 1'b1;
                                load_value <= {fine_preset, fraction};
                            end
                        end
                    end

                    // one band bit a window: count div_clk over 64 cycles, read the held count 4 later
                    SEARCH: begin
                        search_cycle <= search_cycle + 7'd1;
                        if (search_cycle == 7'd63)
                            count_enable <= 1'b0;
                        if (search_read) begin
                            search_cycle <= 7'd0;
                            if (search_bit == 3'd0) begin
                                band_code <= keep ? trial : band_found;
                                state <= ACQUIRE;
                                acquire_count <= 4'd0;
                                walk_count <= 4'd0;
                                load <= 1'b1;
                                load_value <= {(search_fine < 0) ? 8'd0
                                               : (search_fine > 16'sd255) ? 8'd255 : search_fine[7:0], 8'd0};
                            end else begin
                                band_found <= keep ? trial : band_found;
                                band_code <= (keep ? trial : band_found) | (6'd1 << (search_bit - 3'd1));
                                search_bit <= search_bit - 3'd1;
                                count_enable <= 1'b1;
                                count_seen <= 1'b0;
                            end
                        end
                    end

                    ACQUIRE: begin
                        acquire_count <= (run && near) ? acquire_count + 4'd1 : 4'd0;
                        acquire_cycles <= acquire_cycles + 9'd1;

                        // a fine code at a rail with the detector saturated the same way walks the band
                        if (run && saturated && ((fine == 8'd255 && late) || (fine == 8'd0 && !late)))
                            walk_count <= walk_count + 4'd1;
                        else
                            walk_count <= 4'd0;

                        if (run && saturated && walk_count == 4'd15
                            && ((fine == 8'd255 && late) || (fine == 8'd0 && !late))) begin
                            walk_count <= 4'd0;
                            acquire_count <= 4'd0;
                            if (walks == 2'(WALKS) || (late && band_code == 6'd0) || (!late && band_code == 6'd63))
                                cal_fail <= 1'b1;
                            else begin
                                // the phase run up while the fine code slewed is no error of the new band
                                walks <= walks + 2'd1;
                                walk_realign <= 1'b1;
                                acquire_cycles <= 9'd0;
                                band_code <= late ? band_code - 6'd1 : band_code + 6'd1;
                                adjust <= 1'b1;
                                adjust_quarters <= quarters(late ? -$signed({2'b00, pitch_down}) : $signed({2'b00, pitch_up}));
                            end
                        end else if (acquire_cycles == 9'(ACQUIRE_CYCLES)) begin
                            cal_fail <= 1'b1;
                            state <= TRACK;
                            track_count <= 8'd0;
                        end else if (run && near && acquire_count == 4'd15) begin
                            if (cal_fail)
                                state <= TRACK;
                            else if (fine < 8'd32 || fine > 8'd223)
                                state <= RECENTRE;
                            else if (!normalised && skip_norm) begin
                                // the preset gain stands, but track never starts on an unmeasured pitch
                                normalised <= 1'b1;
                                state <= PITCH;
                                part <= PART_CENTRE;
                                cycle <= 7'd0;
                            end else if (!normalised) begin
                                state <= NORMALISE;
                                part <= PART_PLUS;
                                cycle <= 7'd0;
                                pending <= 1'b0;
                                pairs <= 4'd0;
                                tries <= 5'd0;
                                slope_sum <= 20'd0;
                                step <= step_first;
                                lowered <= error[7];
                                offset <= error[7] ? -$signed({2'b00, step_first}) : $signed({2'b00, step_first});
                            end else begin
                                state <= TRACK;
                                track_count <= 8'd0;
                            end
                        end
                    end

                    // the band steps toward the code and the integrator by the pitch the other way
                    RECENTRE: begin
                        acquire_count <= 4'd0;
                        state <= ACQUIRE;
                        if (walks == 2'(WALKS) || (fine > 8'd223 && band_code == 6'd0) || (fine < 8'd32 && band_code == 6'd63))
                            cal_fail <= 1'b1;
                        else begin
                            walks <= walks + 2'd1;
                            band_code <= (fine > 8'd223) ? band_code - 6'd1 : band_code + 6'd1;
                            adjust <= 1'b1;
                            adjust_quarters <= quarters((fine > 8'd223) ? -$signed({2'b00, pitch_down}) : $signed({2'b00, pitch_up}));
                        end
                    end

                    // +D and -D after the held integrator, each half until the detector has moved 12 codes
                    NORMALISE: begin
                        cycle <= cycle + 7'd1;
                        if (pending && cycle == 7'd1) begin
                            pending <= 1'b0;
                            if (finished_lowered)
                                slope_minus <= slope;
                            else
                                slope_plus <= slope;
                        end
                        case (part)
                            PART_PLUS, PART_MINUS:
                                if (cycle == 7'd0)
                                    ;
                                else if (cycle == 7'd1)
                                    reference <= error;
                                else if (moved_far) begin
                                    pending <= 1'b1;
                                    pending_cycles <= cycle + 7'd1;
                                    finished_lowered <= lowered;
                                    cycle <= 7'd0;
                                    if (lowered)
                                        cycles_minus <= cycle + 7'd1;
                                    else
                                        cycles_plus <= cycle + 7'd1;
                                    if (part == PART_PLUS) begin
                                        part <= PART_MINUS;
                                        lowered <= !lowered;
                                        offset <= lowered ? $signed({2'b00, step}) : -$signed({2'b00, step});
                                    end else begin
                                        part <= PART_GAP;
                                        offset <= 8'sd0;
                                    end
                                end else if (cycle == 7'd127) begin
                                    cal_fail <= 1'b1;
                                    offset <= 8'sd0;
                                    state <= TRACK;
                                    track_count <= 8'd0;
                                end
                            PART_GAP:
                                if (cycle == 7'd2) begin
                                    tries <= tries + 5'd1;
                                    if (cycles_plus < 7'd4 || cycles_minus < 7'd4 || slope_span <= 0) begin
                                        step <= (step > 6'd1) ? step >> 1 : 6'd1;
                                        pairs <= 4'd0;
                                        slope_sum <= 20'd0;
                                    end else begin
                                        pairs <= pairs + 4'd1;
                                        slope_sum <= slope_sum + {3'd0, slope_span[16:0]};
                                        adjust <= 1'b1;
                                        adjust_quarters <= correction;
                                    end
                                end else if (cycle == 7'd3) begin
                                    cycle <= 7'd0;
                                    if (pairs == 4'd8)
                                        part <= PART_END;
                                    else if (tries == 5'd16) begin
                                        cal_fail <= 1'b1;
                                        state <= TRACK;
                                        track_count <= 8'd0;
                                    end else begin
                                        // each pair starts toward zero phase, to keep the detector off its ends
                                        part <= PART_PLUS;
                                        lowered <= error[7];
                                        offset <= error[7] ? -$signed({2'b00, step}) : $signed({2'b00, step});
                                    end
                                end
                            default: begin
                                // G = 8 / K = 65536 D / sum, with the sum over 8 pairs
                                if (quotient < 20'd2 || quotient > 20'd255) begin
                                    cal_fail <= 1'b1;
                                    state <= TRACK;
                                    track_count <= 8'd0;
                                end else begin
                                    gain_used <= quotient[7:0];
                                    normalised <= 1'b1;
                                    state <= PITCH;
                                    part <= PART_CENTRE;
                                    cycle <= 7'd0;
                                end
                            end
                        endcase
                    end

                    // eight band steps, down and up in turn, each from a phase near zero and a fresh home
                    // slope; the integrator moves by the nominal pitch or to its rail and back
                    PITCH: begin
                        cycle <= cycle + 7'd1;
                        pitch_cycles <= pitch_cycles + 8'd1;
                        if (pending && cycle == 7'd1) begin
                            pending <= 1'b0;
                            slope_home <= slope;
                        end
                        case (part)
                            // the loop runs until the phase is within two steps for two cycles
                            // a new step starts only while it can end inside the state's bound; once each
                            // direction has a reading the state ends at the bound
                            PART_CENTRE: begin
                                centred <= (run && magnitude <= 6'd4) ? ((centred == 2'd2) ? centred : centred + 2'd1) : 2'd0;
                                if ((measured_down || !stepped_down) && (measured_up || !stepped_up)
                                    && (pitch_cycles >= 8'(PITCH_CYCLES) || (centred == 2'd2 && pitch_cycles >= 8'(PITCH_LAST_START)))) begin
                                    part <= PART_END;
                                    cycle <= 7'd0;
                                end else if (pitch_cycles >= 8'(PITCH_CYCLES)) begin
                                    cal_fail <= 1'b1;
                                    state <= TRACK;
                                    track_count <= 8'd0;
                                end else if (centred == 2'd2) begin
                                    part <= PART_HOME;
                                    cycle <= 7'd0;
                                end else if (cycle == 7'd127) begin
                                    cal_fail <= 1'b1;
                                    state <= TRACK;
                                    track_count <= 8'd0;
                                end
                            end

                            PART_HOME:
                                if (cycle == 7'd1)
                                    reference <= error;
                                else if (cycle >= 7'd2 && (moved_some || cycle == {3'd0, home_end})) begin
                                    pending <= 1'b1;
                                    pending_cycles <= cycle + 7'd1;
                                    cycle <= 7'd0;
                                    part <= PART_STEP;
                                    segment_move <= move;
                                    segment_bias <= bias;
                                    block_cycle <= 3'd0;
                                    blocks_done <= 4'd0;
                                    segment_log <= planned_log;
                                end

                            // a clamped down step runs the ring fast, so the offset before it runs it slow, and the reverse going up
                            PART_STEP: begin
                                if (biased) begin
                                    block_cycle <= (block_cycle == 3'd4) ? 3'd0 : block_cycle + 3'd1;
                                    if (block_cycle == 3'd4)
                                        blocks_done <= blocks_done + 4'd1;
                                    if (block_cycle == 3'd0 && blocks_done != 4'd0) begin
                                        adjust <= 1'b1;
                                        band_code <= band_home;
                                        adjust_quarters <= quarters(segment_down ? $signed({2'b00, segment_move})
                                                                                 : -$signed({2'b00, segment_move}));
                                    end
                                    if (block_cycle == 3'd0 && blocks_done != blocks)
                                        offset <= segment_down ? -$signed({2'b00, segment_bias}) : $signed({2'b00, segment_bias});
                                    if (block_cycle == 3'd4 && blocks_done != blocks) begin
                                        offset <= 8'sd0;
                                        adjust <= 1'b1;
                                        band_code <= segment_down ? band_home - 6'd1 : band_home + 6'd1;
                                        adjust_quarters <= quarters(segment_down ? -$signed({2'b00, segment_move})
                                                                                 : $signed({2'b00, segment_move}));
                                    end
                                end else begin
                                    if (cycle == 7'd0) begin
                                        adjust <= 1'b1;
                                        band_code <= segment_down ? band_home - 6'd1 : band_home + 6'd1;
                                        adjust_quarters <= quarters(segment_down ? -$signed({2'b00, segment_move})
                                                                                 : $signed({2'b00, segment_move}));
                                    end
                                    if (cycle == 7'(blocks)) begin
                                        adjust <= 1'b1;
                                        band_code <= band_home;
                                        adjust_quarters <= quarters(segment_down ? $signed({2'b00, segment_move})
                                                                                 : -$signed({2'b00, segment_move}));
                                    end
                                end
                                if (cycle == 7'd2)
                                    reference <= error;
                                if (cycle == segment_end) begin
                                    cycle <= 7'd0;
                                    centred <= 2'd0;
                                    part <= PART_CENTRE;
                                    short_retry <= 1'b0;
                                    if (saturated || reference >= 8'sd47 || reference <= -8'sd47) begin
                                        // a positive step means a pitch below the move going down, above it going up
                                        retries <= retries + 2'd1;
                                        if (segment_log != 2'd0)
                                            short_retry <= 1'b1;
                                        else if (retries == 2'd2) begin
                                            cal_fail <= 1'b1;
                                            state <= TRACK;
                                            track_count <= 8'd0;
                                        end else if (segment_down)
                                            nominal_down <= late ? nominal_down - retry_shift : nominal_down + retry_shift;
                                        else
                                            nominal_up <= late ? nominal_up + retry_shift : nominal_up - retry_shift;
                                    end else begin
                                        retries <= 2'd0;
                                        if (segment < 3'd2) begin
                                            if (segment_down)
                                                first_step_down <= step_size;
                                            else
                                                first_step_up <= step_size;
                                        end
                                        // the second step moves by the first's estimate, so its phase step stays
                                        // small and it may run longer; the last reading each way is kept
                                        if (segment_down) begin
                                            measured_down <= 1'b1;
                                            nominal_down <= {1'b0, bounded(measured)};
                                        end else begin
                                            measured_up <= 1'b1;
                                            nominal_up <= {1'b0, bounded(measured)};
                                        end
                                        segment <= segment + ((stepped_down && stepped_up) ? 3'd1 : 3'd2);
                                        if (segment == 3'd3 || (segment == 3'd2 && !stepped_up))
                                            part <= PART_END;
                                    end
                                end
                            end

                            default: begin
                                table_base <= $signed({1'b0, band_home}) - 7'sd4;
                                table_set <= 1'b1;
                                // the pitch state reads each pitch at its own code, so a pair counts as measured
                                // only once a hop has crossed it
                                pitch_measured <= 8'd0;
                                // a bit-0 step and a carry can differ by twice at ss, so each pair starts from the
                                // measured pair of its own parity
                                for (int k = 0; k < 8; k++)
                                    if (k % 2 == 1)
                                        pitch_table[k] <= stepped_down ? nominal_down[7:0] : nominal_up[7:0];
                                    else
                                        pitch_table[k] <= stepped_up ? nominal_up[7:0] : nominal_down[7:0];
                                state <= TRACK;
                                track_count <= 8'd0;
                            end
                        endcase
                    end

                    TRACK: begin
                        // each acquisition has its own walks; one after a saturated detector starts from a
                        // restarted divider, but not after a lost divided clock, which a restart would hide
                        // for three cycles
                        if (loss) begin
                            state <= ACQUIRE;
                            walk_realign <= saturated && !div_lost;
                            hop_check <= 1'b0;
                            offset <= 8'sd0;
                            walks <= 2'd0;
                            count_enable <= 1'b0;
                        end
                        acquire_count <= 4'd0;
                        walk_count <= 4'd0;

                        // a preset entry pulls in until the error first enters the lock window, for 16
                        // cycles at most, so that a preset far off in frequency still reaches the integrator
                        if (loss || (run && (magnitude <= 6'd3 || track_count == 8'd15)))
                            pulling <= 1'b0;

                        if (lock || track_count == 8'd255)
                            track_count <= track_count;
                        else if (run)
                            track_count <= track_count + 8'd1;
                        if (!lock && track_count == 8'd254 && run)
                            cal_fail <= 1'b1;

                        // divided cycles over W reference cycles, read four cycles after the window
                        if (track_first) begin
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
                        if (track_first || hop_timer == 8'd1) begin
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
                        if (track_first && !table_set) begin
                            table_base <= $signed({1'b0, band_code}) - 7'sd4;
                            table_set <= 1'b1;
                        end

                        // the pitch of the pair just crossed, and the unmeasured pair of its parity beyond it
                        if (hop_timer != 8'd0) begin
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
                            if (hop_cycle == 3'd1)
                                hop_reference <= error;
                            if (hop_cycle == 3'd2) begin
                                adjust <= 1'b1;
                                adjust_quarters <= (hop_correction > 17'sd764) ? 12'sd764
                                                   : (hop_correction < -17'sd764) ? -12'sd764 : 12'(hop_correction);
                                offset <= (hop_codes > 17'sd63) ? 8'sd63 : (hop_codes < -17'sd63) ? -8'sd63 : 8'(hop_codes);
                            end
                            if (hop_cycle == 3'd5) begin
                                hop_check <= 1'b0;
                                offset <= 8'sd0;
                            end
                        end

                        // band hop 16 codes from a rail, armed on entry and rearmed 32 codes inside that. The
                        // fine code decides, since a proportional term pinned at the rail would leave a phase
                        // transient that the pitch read 128 cycles later still carries
                        if (track_first || (fine >= 8'd48 && fine <= 8'd207))
                            armed <= 1'b1;
                        if (run && armed && !loss && !track_first) begin
                            if (fine > 8'd239 && band_code != 6'd0) begin
                                armed <= 1'b0;
                                band_code <= band_code - 6'd1;
                                adjust <= 1'b1;
                                adjust_quarters <= quarters(-$signed({2'b00, pitch_down}));
                                hop_down <= 1'b1;
                                hop_check <= !pair_held($signed({1'b0, band_code}) - 7'sd1, table_base)
                                             || !pitch_measured[pair_index($signed({1'b0, band_code}) - 7'sd1, table_base)];
                                hop_cycle <= 3'd0;
                                hop_pitch <= pitch_down;
                                hop_from <= integrator_code;
                                hop_pair <= $signed({1'b0, band_code}) - 7'sd1;
                                hop_slope <= slope_before;
                                hop_steady <= slope_steady;
                                hop_timer <= 8'd128;
                            end else if (fine < 8'd16 && band_code != 6'd63) begin
                                armed <= 1'b0;
                                band_code <= band_code + 6'd1;
                                adjust <= 1'b1;
                                adjust_quarters <= quarters($signed({2'b00, pitch_up}));
                                hop_down <= 1'b0;
                                hop_check <= !pair_held($signed({1'b0, band_code}), table_base)
                                             || !pitch_measured[pair_index($signed({1'b0, band_code}), table_base)];
                                hop_cycle <= 3'd0;
                                hop_pitch <= pitch_up;
                                hop_from <= integrator_code;
                                hop_pair <= $signed({1'b0, band_code});
                                hop_slope <= slope_before;
                                hop_steady <= slope_steady;
                                hop_timer <= 8'd128;
                            end
                        end
                    end

                    default: ;
                endcase
        end

endmodule
