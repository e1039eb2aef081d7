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
    input  logic signed [7:0]   error,
    input  logic signed [7:0]   error_negated,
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
    output logic                steady,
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

    localparam int WALKS = 3;
    localparam int ACQUIRE_CYCLES = 511;

    logic               enable_previous;
    logic               gap_previous;
    logic               step_enable;
    logic               acquiring;
    logic               tracking_state;
    logic               abort;
    logic               searching;
    logic               search_active;
    logic               track_active;
    logic               preset_entry;
    logic               begin_search;
    logic               begin_normalise;
    logic               begin_pitch;
    logic               loop_on;
    logic               realign;
    logic               walk_realign;
    logic [2:0]         blank_count;
    logic               valid;
    logic               near;
    logic [7:0]         pitch_start;
    logic [7:0]         codes_per_count;

    logic [5:0]         band_held;
    logic [5:0]         band_code;
    logic               own_load;
    logic [15:0]        own_load_value;
    logic               own_adjust;
    logic signed [11:0] own_adjust_quarters;
    logic [4:0]         settle_count;
    logic [3:0]         acquire_count;
    logic [3:0]         walk_count;
    logic [1:0]         walks;
    logic [8:0]         acquire_cycles;
    logic               normalised;
    logic               walk_up;
    logic               walk_down;

    logic               search_done;
    logic               search_band_write;
    logic [5:0]         search_band;
    logic               search_count_enable;
    logic               search_load;
    logic [15:0]        search_load_value;

    logic               calibration_loop;
    logic signed [7:0]  calibration_offset;
    logic               calibration_adjust;
    logic signed [11:0] calibration_quarters;
    logic               calibration_band_write;
    logic [5:0]         calibration_band;
    logic               calibration_to_pitch;
    logic               calibration_finished;
    logic               calibration_failed;
    logic [5:0]         band_home;
    logic [7:0]         nominal_down;
    logic [7:0]         nominal_up;
    logic               stepped_down;
    logic               stepped_up;

    logic [7:0]         pitch_down;
    logic [7:0]         pitch_up;
    logic               track_timed_out;
    logic               hop_hold;
    logic               track_band_write;
    logic [5:0]         track_band;
    logic               track_adjust;
    logic signed [11:0] track_quarters;
    logic signed [7:0]  track_offset;
    logic               track_count_enable;

    function automatic logic signed [11:0] quarters(input logic signed [9:0] codes);
        return {codes, 2'b00};
    endfunction

    // a returning reference and a failed calibration with auto_restart run the sequence again,
    // keeping lost_lock, which only a start from the registers clears
    assign user_start = enable && (!enable_previous || restart);
    assign start = user_start || (enable && ((gap_previous && !ref_gap) || (auto_restart && cal_fail)));
    assign abort = !enable || start || ref_gap;
    assign step_enable = enable && !start && !ref_gap && !open_loop;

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

    assign valid = (blank_count == 3'd0);
    assign near = (magnitude <= 6'd8);

    // the divider restarts when the search ends, so acquire starts near zero phase
    assign realign = step_enable && (search_done || walk_realign);
    assign restarting = start || realign || !valid;

    assign loop_on = (state == ACQUIRE || state == TRACK || (state == PITCH && calibration_loop))
                     && !open_loop && valid && !div_lost;
    assign run = loop_on && !hop_hold;
    // acquire and track are registered beside the state, since the filter's gains fan them out
    // widely; steady is acquire's complement on flops of its own, which share that load
    assign acquire = acquiring;
    // the loss checks run in track whatever cal_fail says, and only lock waits on it
    assign in_track = tracking_state;
    assign tracking = loop_on && in_track;

    // a sub-block's band reaches band_code on the cycle after its decision, as a register would
    assign band_code = search_band_write ? search_band
                       : calibration_band_write ? calibration_band
                       : track_band_write ? track_band : band_held;

    assign load = own_load || search_load;
    assign load_value = search_load ? search_load_value : own_load_value;
    assign adjust = own_adjust || calibration_adjust || track_adjust;
    assign adjust_quarters = calibration_adjust ? calibration_quarters
                             : track_adjust ? track_quarters : own_adjust_quarters;
    assign offset = calibration_offset + track_offset;
    assign count_enable = search_count_enable || track_count_enable;

    assign search_active = (state == SEARCH);
    assign track_active = tracking_state;

    // transitions the sub-blocks start on, taken on the same edge as the state
    assign searching = !(skip_search || band_override);
    assign begin_search = step_enable && state == SETTLE && settle_count == 5'd19 && searching;
    assign preset_entry = skip_acquire && ((start && !searching && skip_settle)
                                           || (step_enable && state == SETTLE && settle_count == 5'd19 && !searching));
    assign begin_pitch = step_enable && state == ACQUIRE && !walk_up && !walk_down
                         && acquire_cycles != 9'(ACQUIRE_CYCLES) && run && near && acquire_count == 4'd15
                         && !cal_fail && fine >= 8'd32 && fine <= 8'd223 && !normalised && skip_norm;
    assign begin_normalise = step_enable && state == ACQUIRE && !walk_up && !walk_down
                             && acquire_cycles != 9'(ACQUIRE_CYCLES) && run && near && acquire_count == 4'd15
                             && !cal_fail && fine >= 8'd32 && fine <= 8'd223 && !normalised && !skip_norm;

    // a fine code at a rail with the detector saturated the same way for 16 cycles walks the band
    assign walk_down = run && saturated && walk_count == 4'd15 && fine == 8'd255 && late;
    assign walk_up = run && saturated && walk_count == 4'd15 && fine == 8'd0 && !late;

    band_search search (
        .clock(clock),
        .reset_n(reset_n),
        .abort(abort),
        .step_enable(step_enable),
        .begin_search(begin_search),
        .active(search_active),
        .count(count),
        .count_running(count_running),
        .pitch_start(pitch_start),
        .codes_per_count(codes_per_count),
        .done(search_done),
        .band_write(search_band_write),
        .band_value(search_band),
        .count_enable(search_count_enable),
        .load(search_load),
        .load_value(search_load_value)
    );

    calibration calibrate (
        .clock(clock),
        .reset_n(reset_n),
        .start(start),
        .abort(abort),
        .step_enable(step_enable),
        .begin_normalise(begin_normalise),
        .begin_pitch(begin_pitch),
        .gain_preset(gain_preset),
        .pitch_start(pitch_start),
        .codes_per_count(codes_per_count),
        .band_code(band_code),
        .error(error),
        .error_negated(error_negated),
        .magnitude(magnitude),
        .late(late),
        .saturated(saturated),
        .integrator_code(integrator_code),
        .run(run),
        .loop_running(calibration_loop),
        .offset(calibration_offset),
        .adjust(calibration_adjust),
        .adjust_quarters(calibration_quarters),
        .band_write(calibration_band_write),
        .band_value(calibration_band),
        .to_pitch(calibration_to_pitch),
        .finished(calibration_finished),
        .failed(calibration_failed),
        .gain_used(gain_used),
        .band_home(band_home),
        .nominal_down_read(nominal_down),
        .nominal_up_read(nominal_up),
        .stepped_down(stepped_down),
        .stepped_up(stepped_up)
    );

    track_control track (
        .clock(clock),
        .reset_n(reset_n),
        .enable(enable),
        .start(start),
        .abort(abort),
        .step_enable(step_enable),
        .active(track_active),
        .preset_entry(preset_entry),
        .loss(loss),
        .lock(lock),
        .run(run),
        .error(error),
        .magnitude(magnitude),
        .fine(fine),
        .integrator_code(integrator_code),
        .band_code(band_code),
        .gain_used(gain_used),
        .pitch_start(pitch_start),
        .count(count),
        .count_running(count_running),
        .table_load(calibration_finished),
        .band_home(band_home),
        .nominal_down(nominal_down),
        .nominal_up(nominal_up),
        .stepped_down(stepped_down),
        .stepped_up(stepped_up),
        .pitch_down(pitch_down),
        .pitch_up(pitch_up),
        .timed_out(track_timed_out),
        .hop_hold(hop_hold),
        .pull_in(pull_in),
        .band_write(track_band_write),
        .band_value(track_band),
        .adjust(track_adjust),
        .adjust_quarters(track_quarters),
        .offset(track_offset),
        .count_enable(track_count_enable),
        .frequency_error(frequency_error),
        .frequency_good(frequency_good)
    );

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            acquiring <= 1'b0;
            steady <= 1'b1;
            tracking_state <= 1'b0;
            enable_previous <= 1'b0;
            gap_previous <= 1'b0;
            walk_realign <= 1'b0;
            div_start <= 1'b0;
            cal_fail <= 1'b0;
            blank_count <= 3'd0;
            band_held <= 6'd32;
            band <= 6'd32;
            own_load <= 1'b0;
            own_load_value <= {8'd128, 8'd0};
            own_adjust <= 1'b0;
            own_adjust_quarters <= 12'sd0;
            settle_count <= 5'd0;
            acquire_count <= 4'd0;
            walk_count <= 4'd0;
            walks <= 2'd0;
            acquire_cycles <= 9'd0;
            normalised <= 1'b0;
        end else begin
            enable_previous <= enable;
            gap_previous <= ref_gap;
            walk_realign <= 1'b0;
            div_start <= start || realign;
            own_load <= 1'b0;
            own_adjust <= 1'b0;
            own_adjust_quarters <= 12'sd0;
            if (state != ACQUIRE)
                acquire_cycles <= 9'd0;

            // the band reaches the ring with the integrator's move, a cycle after the decision
            band_held <= band_code;
            band <= band_code;

            // the words of the restart edge and the three after it are stale or unanswered
            if (start || realign)
                blank_count <= 3'd4;
            else if (blank_count != 3'd0)
                blank_count <= blank_count - 3'd1;

            // idle follows the presets, so the ring runs at them before the loop starts
            if (!enable) begin
                state <= IDLE;
                acquiring <= 1'b0;
                steady <= 1'b1;
                tracking_state <= 1'b0;
                band_held <= band_preset;
                own_load <= 1'b1;
                own_load_value <= {fine_preset, fraction};
            end else if (start) begin
                cal_fail <= 1'b0;
                walks <= 2'd0;
                normalised <= 1'b0;
                settle_count <= 5'd0;
                acquire_count <= 4'd0;
                walk_count <= 4'd0;
                band_held <= searching ? 6'd32 : band_preset;
                own_load <= 1'b1;
                // the counter's enable stays low four cycles before a search, so no track count leaks in
                if (!skip_settle) begin
                    state <= SETTLE;
                    acquiring <= 1'b0;
                    steady <= 1'b1;
                    tracking_state <= 1'b0;
                    own_load_value <= {8'd128, 8'd0};
                end else if (searching) begin
                    state <= SETTLE;
                    acquiring <= 1'b0;
                    steady <= 1'b1;
                    tracking_state <= 1'b0;
                    settle_count <= 5'd16;
                    own_load_value <= {8'd128, 8'd0};
                end else begin
                    state <= skip_acquire ? TRACK : ACQUIRE;
                    acquiring <= !skip_acquire;
                    steady <= skip_acquire;
                    tracking_state <= skip_acquire;
                    own_load_value <= {fine_preset, fraction};
                end
            end else if (ref_gap) begin
                // a count or a calibration taken across a reference gap is wrong, so the sequence
                // waits in settle and starts again when the reference returns
                state <= SETTLE;
                acquiring <= 1'b0;
                steady <= 1'b1;
                tracking_state <= 1'b0;
                settle_count <= 5'd0;
            end else if (open_loop) begin
                own_load <= 1'b1;
                own_load_value <= {fine_preset, fraction};
            end else
                case (state)
                    SETTLE: begin
                        settle_count <= settle_count + 5'd1;
                        if (settle_count == 5'd19) begin
                            if (searching) begin
                                state <= SEARCH;
                                acquiring <= 1'b0;
                                steady <= 1'b1;
                                tracking_state <= 1'b0;
                            end else begin
                                state <= skip_acquire ? TRACK : ACQUIRE;
                                acquiring <= !skip_acquire;
                                steady <= skip_acquire;
                                tracking_state <= skip_acquire;
                                own_load <= 1'b1;
                                own_load_value <= {fine_preset, fraction};
                            end
                        end
                    end

                    SEARCH:
                        if (search_done) begin
                            state <= ACQUIRE;
                            acquiring <= 1'b1;
                            steady <= 1'b0;
                            tracking_state <= 1'b0;
                            acquire_count <= 4'd0;
                            walk_count <= 4'd0;
                        end

                    ACQUIRE: begin
                        acquire_count <= (run && near) ? acquire_count + 4'd1 : 4'd0;
                        acquire_cycles <= acquire_cycles + 9'd1;
                        if (run && saturated && ((fine == 8'd255 && late) || (fine == 8'd0 && !late)))
                            walk_count <= walk_count + 4'd1;
                        else
                            walk_count <= 4'd0;

                        if (walk_up || walk_down) begin
                            walk_count <= 4'd0;
                            acquire_count <= 4'd0;
                            if (walks == 2'(WALKS) || (walk_down && band_code == 6'd0) || (walk_up && band_code == 6'd63))
                                cal_fail <= 1'b1;
                            else begin
                                // the phase run up while the fine code slewed is no error of the new band
                                walks <= walks + 2'd1;
                                walk_realign <= 1'b1;
                                acquire_cycles <= 9'd0;
                                band_held <= walk_down ? band_code - 6'd1 : band_code + 6'd1;
                                own_adjust <= 1'b1;
                                own_adjust_quarters <= quarters(walk_down ? -$signed({2'b00, pitch_down})
                                                                          : $signed({2'b00, pitch_up}));
                            end
                        end else if (acquire_cycles == 9'(ACQUIRE_CYCLES)) begin
                            cal_fail <= 1'b1;
                            state <= TRACK;
                            acquiring <= 1'b0;
                            steady <= 1'b1;
                            tracking_state <= 1'b1;
                        end else if (run && near && acquire_count == 4'd15) begin
                            if (cal_fail) begin
                                state <= TRACK;
                                acquiring <= 1'b0;
                                steady <= 1'b1;
                                tracking_state <= 1'b1;
                            end else if (fine < 8'd32 || fine > 8'd223) begin
                                state <= RECENTRE;
                                acquiring <= 1'b0;
                                steady <= 1'b1;
                                tracking_state <= 1'b0;
                            end else if (!normalised) begin
                                // with skip_norm the preset gain stands, but track never starts on an
                                // unmeasured pitch
                                normalised <= 1'b1;
                                state <= skip_norm ? PITCH : NORMALISE;
                                acquiring <= 1'b0;
                                steady <= 1'b1;
                                tracking_state <= 1'b0;
                            end else begin
                                state <= TRACK;
                                acquiring <= 1'b0;
                                steady <= 1'b1;
                                tracking_state <= 1'b1;
                            end
                        end
                    end

                    // the band steps toward the code and the integrator by the pitch the other way
                    RECENTRE: begin
                        acquire_count <= 4'd0;
                        state <= ACQUIRE;
                        acquiring <= 1'b1;
                        steady <= 1'b0;
                        tracking_state <= 1'b0;
                        if (walks == 2'(WALKS) || (fine > 8'd223 && band_code == 6'd0) || (fine < 8'd32 && band_code == 6'd63))
                            cal_fail <= 1'b1;
                        else begin
                            walks <= walks + 2'd1;
                            band_held <= (fine > 8'd223) ? band_code - 6'd1 : band_code + 6'd1;
                            own_adjust <= 1'b1;
                            own_adjust_quarters <= quarters((fine > 8'd223) ? -$signed({2'b00, pitch_down})
                                                                            : $signed({2'b00, pitch_up}));
                        end
                    end

                    NORMALISE:
                        if (calibration_failed) begin
                            cal_fail <= 1'b1;
                            state <= TRACK;
                            acquiring <= 1'b0;
                            steady <= 1'b1;
                            tracking_state <= 1'b1;
                        end else if (calibration_to_pitch) begin
                            state <= PITCH;
                            acquiring <= 1'b0;
                            steady <= 1'b1;
                            tracking_state <= 1'b0;
                        end

                    PITCH:
                        if (calibration_failed) begin
                            cal_fail <= 1'b1;
                            state <= TRACK;
                            acquiring <= 1'b0;
                            steady <= 1'b1;
                            tracking_state <= 1'b1;
                        end else if (calibration_finished) begin
                            state <= TRACK;
                            acquiring <= 1'b0;
                            steady <= 1'b1;
                            tracking_state <= 1'b1;
                        end

                    // each acquisition has its own walks; one after a saturated detector starts from a
                    // restarted divider, but not after a lost divided clock, which a restart would hide
                    // for three cycles
                    TRACK: begin
                        acquire_count <= 4'd0;
                        walk_count <= 4'd0;
                        if (track_timed_out)
                            cal_fail <= 1'b1;
                        if (loss) begin
                            state <= ACQUIRE;
                            acquiring <= 1'b1;
                            steady <= 1'b0;
                            tracking_state <= 1'b0;
                            walk_realign <= saturated && !div_lost;
                            walks <= 2'd0;
                        end
                    end

                    default: ;
                endcase
        end

endmodule
