`timescale 1ps/1ps

module calibration (
    input  logic                clock,
    input  logic                reset_n,
    input  logic                start,
    input  logic                abort,
    input  logic                step_enable,
    input  logic                begin_normalise,
    input  logic                begin_pitch,
    input  logic [7:0]          gain_preset,
    input  logic [7:0]          pitch_start,
    input  logic [5:0]          band_code,
    input  logic signed [7:0]   error,
    input  logic [5:0]          magnitude,
    input  logic                late,
    input  logic                saturated,
    input  logic [7:0]          integrator_code,
    input  logic                run,
    output logic                loop_running,
    output logic signed [7:0]   offset,
    output logic                adjust,
    output logic signed [11:0]  adjust_quarters,
    output logic                band_write,
    output logic [5:0]          band_value,
    output logic                to_pitch,
    output logic                finished,
    output logic                failed,
    output logic [7:0]          gain_used,
    output logic [5:0]          band_home,
    output logic [7:0]          nominal_down_read,
    output logic [7:0]          nominal_up_read,
    output logic                stepped_down,
    output logic                stepped_up
);

    localparam int PITCH_CYCLES = 140;
    localparam int PITCH_LAST_START = 120;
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


    logic               normalising;
    logic               pitching;
    part_t              part;
    logic [6:0]         cycle;
    logic signed [7:0]  reference;
    logic signed [7:0]  moved;
    logic               moved_far;

    // a half's slope waits for the slope divider while the one before it is still in there
    logic               pending;
    logic [6:0]         pending_cycles;
    logic               finished_lowered;
    logic               job_waiting;
    logic [19:0]        job_dividend;
    logic [15:0]        job_divisor;
    logic               job_negative;
    logic               job_minus;
    logic               slope_running;
    logic               running_negative;
    logic               running_minus;
    logic               slope_start;
    logic               slope_busy;
    logic               slope_done;
    logic [19:0]        slope_quotient;

    // the correction and the gain have their own divider, which the slopes never hold up
    logic signed [7:0]  moved_plus;
    logic signed [7:0]  moved_minus;
    logic signed [15:0] cross_sum;
    logic signed [15:0] cross_span;
    logic               pair_good;
    logic [15:0]        cross_magnitude;
    logic [23:0]        correction_magnitude;
    logic               divider_start;
    logic               divider_short;
    logic               second_now;
    logic signed [7:0]  plus_now;
    logic signed [7:0]  minus_now;
    logic [19:0]        divider_dividend;
    logic [15:0]        divider_divisor;
    logic               divider_busy;
    logic               divider_done;
    logic [19:0]        quotient;
    logic [1:0]         wait_step;
    logic               sum_pending;

    logic [5:0]         step;
    logic signed [16:0] slope_plus;
    logic signed [16:0] slope_minus;
    logic signed [16:0] slope_home;
    logic               lowered;
    logic [6:0]         cycles_plus;
    logic [6:0]         cycles_minus;
    logic [3:0]         pairs;
    logic [4:0]         tries;
    logic [19:0]        slope_sum;
    logic [7:0]         headroom;
    logic [5:0]         step_first;
    logic signed [17:0] slope_span;
    logic signed [11:0] correction;

    logic [7:0]         pitch_cycles;
    logic               measured_down;
    logic               measured_up;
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
    logic [1:0]         planned_log;
    logic [3:0]         home_end;
    logic               short_retry;
    logic [7:0]         first_step_down;
    logic [7:0]         first_step_up;
    logic [7:0]         shortfall;
    logic [5:0]         bias;
    logic [5:0]         segment_bias;
    logic               biased;
    logic [3:0]         blocks;
    logic [5:0]         span;
    logic [6:0]         segment_end;
    logic [2:0]         block_cycle;
    logic [3:0]         blocks_done;
    logic [7:0]         step_size;
    logic signed [26:0] shift;
    logic signed [11:0] measured;
    logic [8:0]         retry_shift;

    function automatic logic signed [11:0] quarters(input logic signed [9:0] codes);
        return {codes, 2'b00};
    endfunction

    function automatic logic [7:0] bounded(input logic signed [11:0] value);
        return (value < 12'sd32) ? 8'd32 : (value > 12'(PITCH_HIGH)) ? 8'(PITCH_HIGH) : value[7:0];
    endfunction

    assign loop_running = pitching && part == PART_CENTRE;
    assign moved = error - reference;
    assign moved_far = (moved >= 8'sd24) || (moved <= -8'sd24);

    serial_divider slope_divider (
        .clock(clock),
        .reset_n(reset_n),
        .start(slope_start),
        .short(1'b0),
        .dividend(job_dividend),
        .divisor(job_divisor),
        .busy(slope_busy),
        .done(slope_done),
        .quotient(slope_quotient)
    );

    serial_divider divider (
        .clock(clock),
        .reset_n(reset_n),
        .start(divider_start),
        .short(divider_short),
        .dividend(divider_dividend),
        .divisor(divider_divisor),
        .busy(divider_busy),
        .done(divider_done),
        .quotient(quotient)
    );

    assign slope_start = job_waiting && !slope_busy;

    // the drift correction D (s+ + s-) / (s- - s+) with s = 256 m / c, as the cross products
    // D (m+ c- + m- c+) / (m- c+ - m+ c-), which are known a cycle after the second half ends; it
    // is at most 800 quarter codes, so a short division of three cycles holds it. The lowered half
    // gives s-, whichever of the two it was
    assign second_now = part == PART_GAP && cycle == 7'd1;
    assign plus_now = (second_now && !finished_lowered) ? moved : moved_plus;
    assign minus_now = (second_now && finished_lowered) ? moved : moved_minus;
    assign cross_sum = plus_now * $signed({1'b0, cycles_minus}) + minus_now * $signed({1'b0, cycles_plus});
    assign cross_span = minus_now * $signed({1'b0, cycles_plus}) - plus_now * $signed({1'b0, cycles_minus});
    assign cross_magnitude = cross_sum[15] ? -cross_sum : cross_sum;
    assign pair_good = cycles_plus >= 7'd4 && cycles_minus >= 7'd4 && cross_span > 0;
    assign correction_magnitude = {step * cross_magnitude, 2'b00};

    always_comb begin
        divider_start = 1'b0;
        divider_short = 1'b1;
        divider_dividend = (correction_magnitude[23:20] != 4'd0) ? 20'hfffff : correction_magnitude[19:0];
        divider_divisor = cross_span;
        if (normalising && step_enable && part == PART_GAP && wait_step == 2'd0 && cycle == 7'd1)
            divider_start = 1'b1;
        else if (normalising && part == PART_END && wait_step == 2'd0 && !job_waiting && !slope_running && !sum_pending) begin
            divider_start = 1'b1;
            divider_short = 1'b0;
            divider_dividend = {1'b0, step, 13'd0};
            divider_divisor = slope_sum[18:3];
        end
    end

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

    // drift over one pair moves the held integrator by the correction, in quarter codes
    assign slope_span = slope_minus - slope_plus;
    assign correction = (quotient > 20'd800) ? (cross_sum[15] ? -12'sd800 : 12'sd800)
                        : (cross_sum[15] ? -$signed({2'b00, quotient[9:0]}) : $signed({2'b00, quotient[9:0]}));

    // a segment's pitch from its move and its phase step over 2^n cycles against the home slope,
    // (s - s0) / 2K codes with s in Q8 half steps a cycle and K = 8 / G
    assign shift = ($signed({moved, 8'd0}) - slope_home * $signed({1'b0, span})) * $signed({1'b0, gain_used});
    assign measured = segment_down ? $signed({4'd0, segment_move}) + $signed({4'd0, segment_bias, 2'b00})
                                     - 12'(shift >>> (12 + segment_log))
                                   : $signed({4'd0, segment_move}) + $signed({4'd0, segment_bias, 2'b00})
                                     + 12'(shift >>> (12 + segment_log));
    assign step_size = moved[7] ? -moved : moved;

    // the second step moves by the first one's reading, so its phase step stays small and it runs
    // eight cycles, or four blocks when biased, which dilutes the detector's wide first code; the
    // home slope is read over four or sixteen cycles, so it needs no divider
    always_comb begin
        planned_log = (segment < 3'd2 || short_retry) ? 2'd0 : 2'd3;
        if (bias != 6'd0 && planned_log > 2'd2)
            planned_log = 2'd2;
        home_end = (planned_log == 2'd0) ? 4'd3 : 4'd15;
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

    assign nominal_down_read = nominal_down[7:0];
    assign nominal_up_read = nominal_up[7:0];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            normalising <= 1'b0;
            pitching <= 1'b0;
            part <= PART_PLUS;
            cycle <= 7'd0;
            reference <= 8'sd0;
            pending <= 1'b0;
            pending_cycles <= 7'd1;
            finished_lowered <= 1'b0;
            job_waiting <= 1'b0;
            job_dividend <= 20'd0;
            job_divisor <= 16'd1;
            job_negative <= 1'b0;
            job_minus <= 1'b0;
            slope_running <= 1'b0;
            running_negative <= 1'b0;
            running_minus <= 1'b0;
            moved_plus <= 8'sd0;
            moved_minus <= 8'sd0;
            wait_step <= 2'd0;
            sum_pending <= 1'b0;
            step <= 6'd1;
            slope_plus <= 17'sd0;
            slope_minus <= 17'sd0;
            slope_home <= 17'sd0;
            lowered <= 1'b0;
            cycles_plus <= 7'd0;
            cycles_minus <= 7'd0;
            pairs <= 4'd0;
            tries <= 5'd0;
            slope_sum <= 20'd0;
            gain_used <= 8'h35;
            offset <= 8'sd0;
            adjust <= 1'b0;
            adjust_quarters <= 12'sd0;
            band_write <= 1'b0;
            band_value <= 6'd32;
            to_pitch <= 1'b0;
            finished <= 1'b0;
            failed <= 1'b0;
            pitch_cycles <= 8'd0;
            measured_down <= 1'b0;
            measured_up <= 1'b0;
            segment <= 3'd0;
            centred <= 2'd0;
            retries <= 2'd0;
            band_home <= 6'd32;
            stepped_down <= 1'b0;
            stepped_up <= 1'b0;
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
        end else begin
            adjust <= 1'b0;
            adjust_quarters <= 12'sd0;
            band_write <= 1'b0;
            to_pitch <= 1'b0;
            finished <= 1'b0;
            failed <= 1'b0;

            // a finished slope lands where its job said, and a waiting one starts on the same edge
            if (slope_done && slope_running) begin
                slope_running <= 1'b0;
                if (running_minus)
                    slope_minus <= running_negative ? -$signed({1'b0, slope_quotient[15:0]})
                                                    : $signed({1'b0, slope_quotient[15:0]});
                else
                    slope_plus <= running_negative ? -$signed({1'b0, slope_quotient[15:0]})
                                                   : $signed({1'b0, slope_quotient[15:0]});
            end
            if (slope_start) begin
                job_waiting <= 1'b0;
                slope_running <= 1'b1;
                running_negative <= job_negative;
                running_minus <= job_minus;
            end

            // an accepted pair adds its slope span to the sum once its second slope is in
            if (sum_pending && !job_waiting && !slope_running) begin
                sum_pending <= 1'b0;
                slope_sum <= slope_sum + {3'd0, slope_span[16:0]};
            end

            // the pitch state starts from the band it enters in and the nominal pitch at N
            if (!pitching) begin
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

            if (start)
                gain_used <= gain_preset;

            if (abort) begin
                normalising <= 1'b0;
                pitching <= 1'b0;
                offset <= 8'sd0;
                pending <= 1'b0;
                job_waiting <= 1'b0;
                sum_pending <= 1'b0;
            end else if (begin_normalise) begin
                normalising <= 1'b1;
                part <= PART_PLUS;
                cycle <= 7'd0;
                pending <= 1'b0;
                wait_step <= 2'd0;
                sum_pending <= 1'b0;
                pairs <= 4'd0;
                tries <= 5'd0;
                slope_sum <= 20'd0;
                step <= step_first;
                lowered <= error[7];
                offset <= error[7] ? -$signed({2'b00, step_first}) : $signed({2'b00, step_first});
            end else if (begin_pitch) begin
                pitching <= 1'b1;
                part <= PART_CENTRE;
                cycle <= 7'd0;
            end else if (normalising && step_enable) begin
                // +D and -D after the held integrator, each half until the detector has moved 12 codes
                cycle <= cycle + 7'd1;
                if (pending && cycle == 7'd1) begin
                    pending <= 1'b0;
                    job_waiting <= 1'b1;
                    job_dividend <= {5'd0, (moved[7] ? -moved : moved), 8'd0};
                    job_divisor <= {9'd0, pending_cycles};
                    job_negative <= moved[7];
                    job_minus <= finished_lowered;
                    if (finished_lowered)
                        moved_minus <= moved;
                    else
                        moved_plus <= moved;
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
                                wait_step <= 2'd0;
                                offset <= 8'sd0;
                            end
                        end else if (cycle == 7'd127) begin
                            failed <= 1'b1;
                            normalising <= 1'b0;
                            offset <= 8'sd0;
                        end

                    // the drift correction through the divider from the cross products, while the
                    // second half's slope goes through the slope divider for the sum
                    PART_GAP:
                        if (wait_step == 2'd0) begin
                            if (divider_start)
                                wait_step <= 2'd1;
                        end else if (divider_done) begin
                            // the next pair starts on the same edge as the correction, since the
                            // phase drifts at the uncorrected rate through the gap
                            cycle <= 7'd0;
                            wait_step <= 2'd0;
                            tries <= tries + 5'd1;
                            if (!pair_good) begin
                                step <= (step > 6'd1) ? step >> 1 : 6'd1;
                                pairs <= 4'd0;
                                slope_sum <= 20'd0;
                                sum_pending <= 1'b0;
                            end else begin
                                pairs <= pairs + 4'd1;
                                sum_pending <= 1'b1;
                                adjust <= 1'b1;
                                adjust_quarters <= correction;
                            end
                            if (pair_good && pairs == 4'd7)
                                part <= PART_END;
                            else if (tries == 5'd15) begin
                                failed <= 1'b1;
                                normalising <= 1'b0;
                            end else begin
                                // each pair starts toward zero phase, to keep the detector off its ends;
                                // a phase the gap left far out is brought in first
                                lowered <= error[7];
                                offset <= error[7] ? -$signed({2'b00, step}) : $signed({2'b00, step});
                                if (error > 8'sd16 || error < -8'sd16)
                                    wait_step <= 2'd3;
                                else
                                    part <= PART_PLUS;
                            end
                        end else if (wait_step == 2'd3 && ((error <= 8'sd8 && error >= -8'sd8) || cycle == 7'd16)) begin
                            wait_step <= 2'd0;
                            cycle <= 7'd0;
                            part <= PART_PLUS;
                        end

                    // G = 8 / K = 65536 D / sum, with the sum over 8 pairs
                    default:
                        if (wait_step == 2'd0) begin
                            if (divider_start)
                                wait_step <= 2'd1;
                        end else if (divider_done) begin
                            wait_step <= 2'd0;
                            normalising <= 1'b0;
                            if (quotient < 20'd2 || quotient > 20'd255)
                                failed <= 1'b1;
                            else begin
                                gain_used <= quotient[7:0];
                                pitching <= 1'b1;
                                to_pitch <= 1'b1;
                                part <= PART_CENTRE;
                                cycle <= 7'd0;
                            end
                        end
                endcase
            end else if (pitching && step_enable) begin
                // four band steps, down and up in turn, each from a phase near zero and a fresh home
                // slope; the integrator moves by the nominal pitch or to its rail and back
                cycle <= cycle + 7'd1;
                pitch_cycles <= pitch_cycles + 8'd1;
                if (pending && cycle == 7'd1) begin
                    pending <= 1'b0;
                    slope_home <= (pending_cycles == 7'd4) ? 17'($signed(moved) * 64) : 17'($signed(moved) * 16);
                end
                case (part)
                    // the loop runs until the phase is within two steps for two cycles; a new step
                    // starts only while it can end inside the state's bound, and once each direction
                    // has a reading the state ends at the bound
                    PART_CENTRE: begin
                        centred <= (run && magnitude <= 6'd4) ? ((centred == 2'd2) ? centred : centred + 2'd1) : 2'd0;
                        if ((measured_down || !stepped_down) && (measured_up || !stepped_up)
                            && (pitch_cycles >= 8'(PITCH_CYCLES) || (centred == 2'd2 && pitch_cycles >= 8'(PITCH_LAST_START)))) begin
                            part <= PART_END;
                            cycle <= 7'd0;
                        end else if (pitch_cycles >= 8'(PITCH_CYCLES) || cycle == 7'd127) begin
                            failed <= 1'b1;
                            pitching <= 1'b0;
                        end else if (centred == 2'd2) begin
                            part <= PART_HOME;
                            cycle <= 7'd0;
                        end
                    end

                    PART_HOME:
                        if (cycle == 7'd1)
                            reference <= error;
                        else if (cycle == {3'd0, home_end}) begin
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

                    // a clamped down step runs the ring fast, so the offset before it runs it slow, and
                    // the reverse going up
                    PART_STEP: begin
                        if (biased) begin
                            block_cycle <= (block_cycle == 3'd4) ? 3'd0 : block_cycle + 3'd1;
                            if (block_cycle == 3'd4)
                                blocks_done <= blocks_done + 4'd1;
                            if (block_cycle == 3'd0 && blocks_done != 4'd0) begin
                                adjust <= 1'b1;
                                band_write <= 1'b1;
                                band_value <= band_home;
                                adjust_quarters <= quarters(segment_down ? $signed({2'b00, segment_move})
                                                                         : -$signed({2'b00, segment_move}));
                            end
                            if (block_cycle == 3'd0 && blocks_done != blocks)
                                offset <= segment_down ? -$signed({2'b00, segment_bias}) : $signed({2'b00, segment_bias});
                            if (block_cycle == 3'd4 && blocks_done != blocks) begin
                                offset <= 8'sd0;
                                adjust <= 1'b1;
                                band_write <= 1'b1;
                                band_value <= segment_down ? band_home - 6'd1 : band_home + 6'd1;
                                adjust_quarters <= quarters(segment_down ? -$signed({2'b00, segment_move})
                                                                         : $signed({2'b00, segment_move}));
                            end
                        end else begin
                            if (cycle == 7'd0) begin
                                adjust <= 1'b1;
                                band_write <= 1'b1;
                                band_value <= segment_down ? band_home - 6'd1 : band_home + 6'd1;
                                adjust_quarters <= quarters(segment_down ? -$signed({2'b00, segment_move})
                                                                         : $signed({2'b00, segment_move}));
                            end
                            if (cycle == 7'(blocks)) begin
                                adjust <= 1'b1;
                                band_write <= 1'b1;
                                band_value <= band_home;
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
                                    failed <= 1'b1;
                                    pitching <= 1'b0;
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
                        pitching <= 1'b0;
                        finished <= 1'b1;
                    end
                endcase
            end
        end

endmodule
