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
    input  logic [7:0]          codes_per_count,
    input  logic [5:0]          band_code,
    input  logic signed [7:0]   error,
    input  logic signed [7:0]   error_negated,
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
    logic [7:0]         moved_size;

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
    logic [6:0]         live_cycles;
    logic [12:0]        step_cycles;
    logic signed [15:0] other_product;
    logic signed [15:0] other_product_held;
    logic signed [15:0] reference_product_held;
    logic signed [15:0] sum_held;
    logic signed [7:0]  span_weight_negated;
    logic signed [15:0] span_base;
    logic signed [13:0] scaled_weight;
    logic signed [13:0] scaled_weight_negated;
    logic signed [21:0] scaled_base;
    logic signed [21:0] scaled_base_negated;
    logic signed [21:0] scaled_sum;
    logic signed [21:0] scaled_sum_negated;
    logic signed [15:0] cross_span;
    logic               cross_negative;
    logic               span_positive;
    logic               pair_good;
    logic [15:0]        cross_magnitude;
    logic [23:0]        correction_magnitude;
    logic               divider_start;
    logic               divider_short;
    logic [19:0]        divider_dividend;
    logic [15:0]        divider_divisor;
    logic               divider_busy;
    logic               divider_done;
    logic [19:0]        quotient;
    logic [1:0]         wait_step;
    logic               end_saturated;
    logic               pair_spoilt;
    logic signed [7:0]  error_previous;
    logic signed [8:0]  error_change;
    logic               jumped;
    logic               step_seen;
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
    logic [5:0]         gain_limit;
    logic [17:0]        step_product;
    logic [7:0]         step_limit;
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
    logic [6:0]         shortfall_quarters;
    logic [8:0]         room_deficit;
    logic               clamped;
    logic [5:0]         bias;
    logic [5:0]         segment_bias;
    logic               biased;
    logic [3:0]         blocks;
    logic [5:0]         span;
    logic [6:0]         segment_end;
    logic [2:0]         block_cycle;
    logic [3:0]         blocks_done;
    logic [7:0]         step_size;
    logic [13:0]        span_gain;
    logic signed [26:0] home_product;
    logic signed [26:0] shift;
    logic signed [26:0] shift_held;
    logic signed [18:0] reference_scaled;
    logic               reading_pending;
    logic               reading_down;
    logic signed [11:0] measured;
    logic [8:0]         retry_shift;

    // nine rows to one sum, modulo 2^27, through four full-adder levels and one carry chain
    function automatic logic [26:0] sum_rows(input logic [8:0][26:0] rows);
        logic [26:0] sums [0:6];
        logic [26:0] carries [0:6];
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

    // an addend plus a multiplicand times the error. The error is odd and within 64 of zero,
    // {s, s, x, 1}, so the product is the multiplicand, five rows shifted by x and a row of -64 s
    function automatic logic [26:0] times_error(input logic [26:0] addend, input logic [26:0] multiplicand,
                                                input logic signed [7:0] factor);
        logic [8:0][26:0] rows;
        rows[0] = addend;
        rows[1] = {26'd0, factor[7]};
        rows[2] = multiplicand;
        for (int j = 0; j < 5; j++)
            rows[3 + j] = factor[1 + j] ? multiplicand << (1 + j) : 27'd0;
        rows[8] = factor[7] ? ~(multiplicand << 6) : 27'd0;
        return sum_rows(rows);
    endfunction

    // 256 times the gain times the error, plus an addend and less a subtrahend, with the error's rows
    // as in times_error; the carry-ins of the complements go in bits the shifted rows leave free
    function automatic logic [26:0] error_times_gain(input logic [26:0] addend, input logic [26:0] subtrahend,
                                                     input logic [7:0] gain, input logic signed [7:0] factor);
        logic [8:0][26:0] rows;
        logic [26:0]      multiplicand;
        multiplicand = {11'd0, gain, 8'd0};
        rows[0] = addend;
        rows[1] = ~subtrahend;
        rows[2] = multiplicand | 27'd1;
        for (int j = 0; j < 5; j++)
            rows[3 + j] = factor[1 + j] ? multiplicand << (1 + j) : 27'd0;
        rows[3][0] = factor[7];
        rows[8] = factor[7] ? ~(multiplicand << 6) : 27'd0;
        return sum_rows(rows);
    endfunction

    function automatic logic [7:0] far_size(input logic [6:0] n);
        if (n <= 7'd5)
            return 8'd12;
        else if (n == 7'd6)
            return 8'd14;
        else if (n == 7'd7)
            return 8'd15;
        else if (n == 7'd8)
            return 8'd16;
        else if (n == 7'd9)
            return 8'd17;
        else if (n <= 7'd11)
            return 8'd18;
        else if (n <= 7'd13)
            return 8'd19;
        else if (n <= 7'd17)
            return 8'd20;
        else if (n <= 7'd23)
            return 8'd21;
        else if (n <= 7'd35)
            return 8'd22;
        else if (n <= 7'd71)
            return 8'd23;
        else
            return 8'd24;
    endfunction

    function automatic logic signed [11:0] quarters(input logic signed [9:0] codes);
        return {codes, 2'b00};
    endfunction

    function automatic logic [7:0] bounded(input logic signed [11:0] value);
        return (value < 12'sd32) ? 8'd32 : (value > 12'(PITCH_HIGH)) ? 8'(PITCH_HIGH) : value[7:0];
    endfunction

    assign loop_running = pitching && part == PART_CENTRE;
    assign moved = error - reference;
    // a half ends once half its move shows and the move read three cycles on, when its end first
    // shows, will reach 12 codes at the rate so far: |moved| (n + 1) >= 24 (n - 2) at cycle n,
    // which is |moved| >= ceil(24 (n - 2) / (n + 1)), at least 12
    assign moved_size = moved[7] ? -moved : moved;
    assign moved_far = moved_size >= far_size(cycle);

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
    //
    // the second half's move is error - reference only on the cycle the division starts, so every
    // term without the error is taken beforehand, over the gap's first two cycles, and that cycle
    // is left one product by the error for each operand
    assign live_cycles = finished_lowered ? cycles_plus : cycles_minus;
    assign other_product = finished_lowered ? moved_plus * $signed({1'b0, cycles_minus})
                                            : moved_minus * $signed({1'b0, cycles_plus});
    assign step_cycles = step * live_cycles;
    assign sum_held = other_product_held - reference_product_held;

    // the products by the error are taken as products of negated operands, on the negated error's
    // own flops
    assign scaled_sum = 22'(times_error({5'd0, scaled_base}, 27'(scaled_weight_negated), error_negated));
    assign scaled_sum_negated = 22'(times_error({5'd0, scaled_base_negated}, 27'(scaled_weight), error_negated));
    assign cross_span = 16'(times_error({11'd0, span_base}, 27'(span_weight_negated), error_negated));

    // the product keeps the low 16 bits of step times the magnitude, as its self-determined width
    // always has
    assign cross_magnitude = scaled_sum[21] ? scaled_sum_negated[15:0] : scaled_sum[15:0];
    assign correction_magnitude = {6'd0, cross_magnitude, 2'b00};
    assign pair_good = cycles_plus >= 7'd4 && cycles_minus >= 7'd4 && span_positive;

    // a pair whose words saturated the detector or jumped by more than twice the fastest half's
    // move a cycle met a phase step, not a drift, so it is taken again with no correction
    assign error_change = 9'(error) - 9'(error_previous);
    assign jumped = (error_change > 9'sd16) || (error_change < -9'sd16);
    assign pair_spoilt = end_saturated || step_seen;

    always_comb begin
        divider_start = 1'b0;
        if (normalising && step_enable && part == PART_GAP && wait_step == 2'd0 && cycle == 7'd2)
            divider_start = 1'b1;
        else if (normalising && part == PART_END && wait_step == 2'd0 && !job_waiting && !slope_running && !sum_pending)
            divider_start = 1'b1;

        // the operands follow the part alone, so the start's own terms stay off their path
        if (part == PART_END) begin
            divider_short = 1'b0;
            divider_dividend = {1'b0, step, 13'd0};
            divider_divisor = slope_sum[18:3];
        end else begin
            divider_short = 1'b1;
            divider_dividend = (correction_magnitude[23:20] != 4'd0) ? 20'hfffff : correction_magnitude[19:0];
            divider_divisor = cross_span;
        end
    end

    assign headroom = {1'b0, integrator_code[6:0] ^ {7{integrator_code[7]}}};

    // 3 G / 8 codes moves the detector 3 codes a cycle at N = 16, and K falls with the band's
    // relative LSB at lower N, so D grows with the search's codes a count (61 at N = 16); the
    // limit is registered, since its operands hold still through a run
    assign step_product = 18'(gain_preset) * 18'd3 * 18'(codes_per_count);
    assign gain_limit = step_limit[5:0];
    always_comb begin
        step_first = (headroom > {2'b00, gain_limit}) ? gain_limit : headroom[5:0];
        if (step_first == 6'd0)
            step_first = 6'd1;
    end

    // drift over one pair moves the held integrator by the correction, in quarter codes
    assign slope_span = slope_minus - slope_plus;
    assign correction = (quotient > 20'd800) ? (cross_negative ? -12'sd800 : 12'sd800)
                        : (cross_negative ? -$signed({2'b00, quotient[9:0]}) : $signed({2'b00, quotient[9:0]}));

    // a segment's pitch from its move and its phase step over 2^n cycles against the home slope,
    // (s - s0) / 2K codes with s in Q8 half steps a cycle and K = 8 / G
    //
    // the home slope's share is formed while the step runs, since the slope lands on its third
    // cycle and the step ends on its fifth at the earliest, and the reference's share as the
    // reference is taken; the reading is registered on the step's last cycle and written to the
    // pitch on the next, before any reader can use it
    assign shift = $signed(error_times_gain({reference_scaled[18:0], 8'd0}, home_product, gain_used, error));
    assign measured = reading_down ? $signed({4'd0, segment_move}) + $signed({4'd0, segment_bias, 2'b00})
                                     - 12'(shift_held >>> (12 + segment_log))
                                   : $signed({4'd0, segment_move}) + $signed({4'd0, segment_bias, 2'b00})
                                     + 12'(shift_held >>> (12 + segment_log));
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
    // before the step, so the phase step stays small and its reading hardly depends on K. One
    // subtraction gives both the clamp and the shortfall, and the bias is the shortfall in quarters
    // rounded up, which reads zero at 64 as the sum's eight bits always have
    assign shortfall_quarters = {1'b0, room_deficit[7:2]} + {6'd0, |room_deficit[1:0]};
    assign bias = !clamped ? 6'd0
                  : ({3'd0, shortfall_quarters} > {2'b00, room}) ? room[5:0] : shortfall_quarters[5:0];

    // a biased step repeats as 2^n blocks of four offset cycles and one step cycle
    assign biased = (segment_bias != 6'd0);
    assign blocks = 4'(1 << segment_log);
    assign span = biased ? {blocks, 2'b00} + {2'b00, blocks} : {2'b00, blocks};
    assign segment_end = {1'b0, span} + 7'd3;

    // a step moves the integrator by its direction's nominal pitch or as far as the rail allows
    assign segment_down = !segment[0];
    assign nominal = segment_down ? nominal_down : nominal_up;
    assign room = segment_down ? integrator_code : 8'd255 - integrator_code;
    assign room_deficit = {1'b0, nominal[7:0]} - {1'b0, room};
    assign clamped = nominal[8] || (!room_deficit[8] && room_deficit[7:0] != 8'd0);
    assign move = clamped ? room : nominal[7:0];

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
            other_product_held <= 16'sd0;
            reference_product_held <= 16'sd0;
            span_weight_negated <= 8'sd0;
            span_base <= 16'sd0;
            scaled_weight <= 14'sd0;
            scaled_weight_negated <= 14'sd0;
            scaled_base <= 22'sd0;
            scaled_base_negated <= 22'sd0;
            cross_negative <= 1'b0;
            span_positive <= 1'b0;
            span_gain <= 14'd0;
            home_product <= 27'sd0;
            shift_held <= 27'sd0;
            reference_scaled <= 19'sd0;
            reading_pending <= 1'b0;
            reading_down <= 1'b0;
            wait_step <= 2'd0;
            end_saturated <= 1'b0;
            error_previous <= 8'sd0;
            step_seen <= 1'b0;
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
            step_limit <= 8'd19;
        end else begin
            adjust <= 1'b0;
            adjust_quarters <= 12'sd0;
            band_write <= 1'b0;
            to_pitch <= 1'b0;
            error_previous <= error;
            step_limit <= (step_product[17:9] > 9'd63) ? 8'd63 : step_product[16:9];
            finished <= 1'b0;
            failed <= 1'b0;

            // operands of the correction, the products on the gap's first cycle and their sums and
            // scaling on its second, so they are settled by its third
            other_product_held <= other_product;
            reference_product_held <= reference * $signed({1'b0, live_cycles});
            span_weight_negated <= finished_lowered ? -$signed({1'b0, live_cycles}) : $signed({1'b0, live_cycles});
            span_base <= finished_lowered ? -reference_product_held - other_product_held
                                          : other_product_held + reference_product_held;
            scaled_weight <= $signed({1'b0, step_cycles});
            scaled_weight_negated <= -$signed({1'b0, step_cycles});
            scaled_base <= sum_held * $signed({1'b0, step});
            scaled_base_negated <= -(sum_held * $signed({1'b0, step}));

            // the correction's sign and the span's, on every cycle the division could start; the last
            // such cycle is the start, so the start's own terms stay off their path
            if (part == PART_GAP && wait_step == 2'd0 && cycle == 7'd2) begin
                cross_negative <= scaled_sum[21];
                span_positive <= cross_span > 16'sd0;
            end

            // the pitch reading's home share, and the reading itself
            span_gain <= span * gain_used;
            home_product <= slope_home * $signed({1'b0, span_gain});
            shift_held <= shift;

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

            if (reading_pending) begin
                reading_pending <= 1'b0;
                if (reading_down)
                    nominal_down <= {1'b0, bounded(measured)};
                else
                    nominal_up <= {1'b0, bounded(measured)};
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
                if (part == PART_PLUS && cycle == 7'd2)
                    step_seen <= 1'b0;
                else if (jumped && (part == PART_PLUS || part == PART_MINUS || (part == PART_GAP && wait_step == 2'd0)))
                    step_seen <= 1'b1;
                if (pending && cycle == 7'd2) begin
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
                    // a saturated word from the first half's end read on is a bad pair, so the
                    // phase is brought in and the pair taken again; the pairs already summed stand
                    PART_PLUS, PART_MINUS:
                        if (cycle <= 7'd1)
                            ;
                        else if (saturated) begin
                            cycle <= 7'd0;
                            tries <= tries + 5'd1;
                            if (tries == 5'd15) begin
                                failed <= 1'b1;
                                normalising <= 1'b0;
                                offset <= 8'sd0;
                            end else begin
                                part <= PART_GAP;
                                wait_step <= 2'd3;
                                lowered <= error[7];
                                offset <= error[7] ? -$signed({2'b00, step}) : $signed({2'b00, step});
                            end
                        end else if (cycle == 7'd2)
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
                            end_saturated <= (cycle == 7'd0) ? saturated : end_saturated || saturated;
                            if (divider_start)
                                wait_step <= 2'd1;
                        end else if (divider_done) begin
                            // the next pair starts on the same edge as the correction, since the
                            // phase drifts at the uncorrected rate through the gap
                            cycle <= 7'd0;
                            wait_step <= 2'd0;
                            tries <= tries + 5'd1;
                            if (pair_spoilt)
                                ;
                            else if (!pair_good) begin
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
                            if (pair_good && !pair_spoilt && pairs == 4'd7)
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
                            // the phase runs on past zero for the word's three cycles of delay, so a
                            // pair brought in starts back toward it
                            if (error <= 8'sd8 && error >= -8'sd8) begin
                                lowered <= !lowered;
                                offset <= lowered ? $signed({2'b00, step}) : -$signed({2'b00, step});
                            end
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
                if (pending && cycle == 7'd2) begin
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
                        if (cycle == 7'd2)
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
                        // the reference is also kept times the gain and negated for the reading
                        if (cycle == 7'd3) begin
                            reference <= error;
                            reference_scaled <= -(error * $signed({1'b0, gain_used}));
                        end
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
                                reading_pending <= 1'b1;
                                reading_down <= segment_down;
                                if (segment_down)
                                    measured_down <= 1'b1;
                                else
                                    measured_up <= 1'b1;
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
