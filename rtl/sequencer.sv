`timescale 1ps/1ps

module sequencer
    import euclase_registers::*;
(
    input  logic                clock,
    input  logic                reset_n,
    input  logic                enable,
    input  logic                restart,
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
    output logic [7:0]          gain_used
);

    // nominal band pitch and fine codes per search count at tt, from the ring's band table
    localparam int PITCH_NOMINAL = 144;
    localparam int CODES_PER_COUNT = 88;
    localparam int SEARCH_WINDOW = 64;
    localparam int WALKS = 3;

    typedef enum logic [2:0] {
        PART_PLUS,
        PART_MINUS,
        PART_GAP,
        PART_HOME,
        PART_DOWN,
        PART_UP,
        PART_END
    } part_t;

    logic               enable_previous;
    logic               realign;
    logic [1:0]         blank_count;
    logic               valid;
    logic signed [7:0]  error;
    logic signed [7:0]  moved;
    logic               moved_far;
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

    logic [5:0]         band_code;
    logic [5:0]         band_home;
    logic               stepped_down;
    logic               stepped_up;
    logic               armed;
    logic [6:0]         hop_timer;
    logic               hop_down;
    logic [7:0]         hop_from;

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
    logic signed [26:0] shift_down;
    logic signed [26:0] shift_up;
    logic signed [11:0] measured_down;
    logic signed [11:0] measured_up;
    logic [7:0]         pitch_new_down;
    logic [7:0]         pitch_new_up;
    logic [1:0]         segment;
    logic signed [8:0]  sum_down;
    logic signed [8:0]  sum_up;
    logic [7:0]         move_down;
    logic [7:0]         move_up;
    logic [7:0]         moved_down;
    logic [7:0]         moved_up;
    logic [7:0]         pitch_refined;

    function automatic logic signed [11:0] quarters(input logic signed [9:0] codes);
        return {codes, 2'b00};
    endfunction

    assign start = enable && (!enable_previous || restart);

    // the divider restarts when the search ends, so acquire starts near zero phase
    assign realign = enable && !start && !open_loop && state == SEARCH && search_cycle == 7'd67 && search_bit == 3'd0;
    assign valid = (blank_count == 2'd0);
    assign error = late ? $signed({2'b00, magnitude}) : -$signed({2'b00, magnitude});
    assign near = (magnitude <= 6'd8);
    assign moved = error - reference;
    assign moved_far = (moved >= 8'sd24) || (moved <= -8'sd24);

    assign restarting = start || realign || !valid;
    assign acquire = (state == ACQUIRE);
    assign pull_in = pulling && state == TRACK;
    assign run = (state == ACQUIRE || state == TRACK) && !open_loop && valid && !div_lost;
    assign in_track = (state == TRACK) && !cal_fail;
    assign tracking = run && in_track;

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

    // a neighbour's pitch from the move and the mean phase step of its two one-cycle steps against
    // the home slope, (s - s0) / 2K codes with s in Q8 half steps a cycle and K = 8 / G
    assign shift_down = ($signed({sum_down, 7'd0}) - slope_home) * $signed({1'b0, gain_used});
    assign shift_up = ($signed({sum_up, 7'd0}) - slope_home) * $signed({1'b0, gain_used});
    assign measured_down = $signed({4'd0, moved_down}) - 12'(shift_down >>> 12);
    assign measured_up = $signed({4'd0, moved_up}) + 12'(shift_up >>> 12);

    // each pitch step moves the integrator by P0 or as far as its rail allows
    assign move_down = (integrator_code < 8'(PITCH_NOMINAL)) ? integrator_code : 8'(PITCH_NOMINAL);
    assign move_up = (8'd255 - integrator_code < 8'(PITCH_NOMINAL)) ? 8'd255 - integrator_code : 8'(PITCH_NOMINAL);
    assign pitch_new_down = (measured_down < 12'sd32) ? 8'd32
                            : (measured_down > 12'sd223) ? 8'd223 : measured_down[7:0];
    assign pitch_new_up = (measured_up < 12'sd32) ? 8'd32
                          : (measured_up > 12'sd223) ? 8'd223 : measured_up[7:0];

    assign pitch_refined = hop_down ? hop_from - integrator_code : integrator_code - hop_from;

    // a band is kept while it runs at least as fast as the target; the last count sets the fine
    // code, one pitch lower if its band was not kept
    assign keep = (count >= 10'(SEARCH_WINDOW));
    assign trial = band_found | (6'd1 << search_bit);
    assign search_fine = 16'sd128 - (($signed({6'd0, count}) - 16'sd64) * 16'(CODES_PER_COUNT))
                         - (keep ? 16'sd0 : 16'(PITCH_NOMINAL));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            enable_previous <= 1'b0;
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
            moved_down <= 8'd0;
            moved_up <= 8'd0;
            segment <= 2'd0;
            sum_down <= 9'sd0;
            sum_up <= 9'sd0;
            count_enable <= 1'b0;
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
            pitch_down <= 8'(PITCH_NOMINAL);
            pitch_up <= 8'(PITCH_NOMINAL);
            armed <= 1'b0;
            hop_timer <= 7'd0;
            hop_down <= 1'b0;
            hop_from <= 8'd0;
        end else begin
            enable_previous <= enable;
            div_start <= start || realign;

            // the band reaches the ring with the integrator's move, a cycle after the decision
            band <= band_code;
            load <= 1'b0;
            adjust <= 1'b0;
            adjust_quarters <= 12'sd0;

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
                pitch_down <= 8'(PITCH_NOMINAL);
                pitch_up <= 8'(PITCH_NOMINAL);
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
                band_code <= (skip_search || band_override) ? band_preset : 6'd32;
                load <= 1'b1;
                if (!skip_settle) begin
                    state <= SETTLE;
                    load_value <= {8'd128, 8'd0};
                end else if (!(skip_search || band_override)) begin
                    state <= SEARCH;
                    load_value <= {8'd128, 8'd0};
                    band_found <= 6'd0;
                    search_bit <= 3'd5;
                    search_cycle <= 7'd0;
                    count_enable <= 1'b1;
                end else begin
                    state <= skip_acquire ? TRACK : ACQUIRE;
                    pulling <= skip_acquire;
                    load_value <= {fine_preset, fraction};
                end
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
                        if (search_cycle == 7'd67) begin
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
                            end
                        end
                    end

                    ACQUIRE: begin
                        acquire_count <= (run && near) ? acquire_count + 4'd1 : 4'd0;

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
                                walks <= walks + 2'd1;
                                band_code <= late ? band_code - 6'd1 : band_code + 6'd1;
                                adjust <= 1'b1;
                                adjust_quarters <= quarters(late ? -$signed({2'b00, pitch_down}) : $signed({2'b00, pitch_up}));
                            end
                        end else if (run && near && acquire_count == 4'd15) begin
                            if (cal_fail)
                                state <= TRACK;
                            else if (fine < 8'd32 || fine > 8'd223)
                                state <= RECENTRE;
                            else if (!skip_norm && !normalised) begin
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
                                    part <= PART_HOME;
                                    cycle <= 7'd0;
                                end
                            end
                        endcase
                    end

                    // the home slope, then one-cycle band steps down, up, down and up, each with the
                    // integrator moved by P0 or as far as its rail allows, and then moved back
                    PITCH: begin
                        cycle <= cycle + 7'd1;
                        if (pending && cycle == 7'd1) begin
                            pending <= 1'b0;
                            slope_home <= slope;
                        end
                        case (part)
                            PART_HOME:
                                if (cycle == 7'd1)
                                    reference <= error;
                                else if (cycle >= 7'd2 && (moved_far || cycle == 7'd9)) begin
                                    pending <= 1'b1;
                                    pending_cycles <= cycle + 7'd1;
                                    cycle <= 7'd0;
                                    part <= PART_DOWN;
                                    segment <= 2'd0;
                                    band_home <= band_code;
                                    stepped_down <= (band_code != 6'd0);
                                    stepped_up <= (band_code != 6'd63);
                                    moved_down <= (band_code != 6'd0) ? move_down : 8'd0;
                                    moved_up <= (band_code != 6'd63) ? move_up : 8'd0;
                                    sum_down <= 9'sd0;
                                    sum_up <= 9'sd0;
                                end
                            PART_DOWN:
                                case (cycle)
                                    7'd0: begin
                                        if (segment != 2'd0) begin
                                            if (segment[0])
                                                sum_down <= sum_down + moved;
                                            else
                                                sum_up <= sum_up + moved;
                                        end
                                        adjust <= 1'b1;
                                        if (!segment[0] && stepped_down) begin
                                            band_code <= band_home - 6'd1;
                                            adjust_quarters <= quarters(-$signed({2'b00, moved_down}));
                                        end else if (segment[0] && stepped_up) begin
                                            band_code <= band_home + 6'd1;
                                            adjust_quarters <= quarters($signed({2'b00, moved_up}));
                                        end
                                    end
                                    7'd1: begin
                                        band_code <= band_home;
                                        adjust <= 1'b1;
                                        if (!segment[0] && stepped_down)
                                            adjust_quarters <= quarters($signed({2'b00, moved_down}));
                                        else if (segment[0] && stepped_up)
                                            adjust_quarters <= quarters(-$signed({2'b00, moved_up}));
                                    end
                                    default: begin
                                        reference <= error;
                                        cycle <= 7'd0;
                                        segment <= segment + 2'd1;
                                        if (segment == 2'd3)
                                            part <= PART_END;
                                    end
                                endcase
                            default:
                                if (cycle == 7'd0)
                                    sum_up <= sum_up + moved;
                                else begin
                                    pitch_down <= stepped_down ? pitch_new_down : 8'(PITCH_NOMINAL);
                                    pitch_up <= stepped_up ? pitch_new_up : 8'(PITCH_NOMINAL);
                                    state <= TRACK;
                                    track_count <= 8'd0;
                                end
                        endcase
                    end

                    TRACK: begin
                        if (loss)
                            state <= ACQUIRE;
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

                        // band hop 16 codes from a rail, rearmed 32 codes inside that
                        if (hop_timer != 7'd0) begin
                            hop_timer <= hop_timer - 7'd1;
                            if (hop_timer == 7'd1) begin
                                if (hop_down)
                                    pitch_down <= (pitch_refined < 8'd32) ? 8'd32 : (pitch_refined > 8'd223) ? 8'd223 : pitch_refined;
                                else
                                    pitch_up <= (pitch_refined < 8'd32) ? 8'd32 : (pitch_refined > 8'd223) ? 8'd223 : pitch_refined;
                            end
                        end
                        if (integrator_code >= 8'd48 && integrator_code <= 8'd207)
                            armed <= 1'b1;
                        if (run && armed && !loss) begin
                            if (integrator_code > 8'd239 && band_code != 6'd0) begin
                                armed <= 1'b0;
                                band_code <= band_code - 6'd1;
                                adjust <= 1'b1;
                                adjust_quarters <= quarters(-$signed({2'b00, pitch_down}));
                                hop_down <= 1'b1;
                                hop_from <= integrator_code;
                                hop_timer <= 7'd64;
                            end else if (integrator_code < 8'd16 && band_code != 6'd63) begin
                                armed <= 1'b0;
                                band_code <= band_code + 6'd1;
                                adjust <= 1'b1;
                                adjust_quarters <= quarters($signed({2'b00, pitch_up}));
                                hop_down <= 1'b0;
                                hop_from <= integrator_code;
                                hop_timer <= 7'd64;
                            end
                        end
                    end

                    default: ;
                endcase
        end

endmodule
