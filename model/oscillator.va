`include "constants.vams"
`include "disciplines.vams"

module settling_oscillator(band0, band1, band2, band3, band4, band5,
        ft0, ft1, ft2, ft3, ft4, ft5, ft6, ft7, ft8, ft9, ft10, ft11, ft12, ft13, ft14,
        fb0, fb1, fb2, fb3, div_start, div_clk);

    input band0, band1, band2, band3, band4, band5;
    input ft0, ft1, ft2, ft3, ft4, ft5, ft6, ft7, ft8, ft9, ft10, ft11, ft12, ft13, ft14;
    input fb0, fb1, fb2, fb3;
    input div_start;
    output div_clk;
    electrical band0, band1, band2, band3, band4, band5;
    electrical ft0, ft1, ft2, ft3, ft4, ft5, ft6, ft7, ft8, ft9, ft10, ft11, ft12, ft13, ft14;
    electrical fb0, fb1, fb2, fb3;
    electrical div_start, div_clk;

    // delay of the divided edges against the reference grid, in ns, and the output's gate
    electrical drift, gate;

    parameter real vdd = 1.8 from (0:inf);
    parameter real f_ref = 50e6 from (0:inf);
    parameter real ratio = 16 from (0:inf);
    parameter integer band_fit = 14 from [0:63];
    parameter real band_ratio = 1.02 from (0:inf);
    parameter real code_fit = 128.0;
    parameter real f_fit = 800e6 from (0:inf);
    parameter real slope = 2e5;
    parameter real bend = 0.0;
    // a reference edge of the grid, where a restarted divider's edges are expected
    parameter real t_first = 100e-9;
    // fraction of a divided cycle already gone when the divider is released
    parameter real restart_phase = 0.02 from [0:1);
    // edge is a Verilog-AMS keyword, hence the capitals. ngspice matches parameter
    // names without case, so netlists still set edge.
    parameter real EDGE = 100e-12 from (0:inf);
    parameter real duty = 0.25 from (0:1);

    localparam real hold_time = 50e-12;

    real code, band, f, hold, run, held, period, turns, target, x, u, c, sharpness, wave, cycle;
    real rate, remaining, since, step;

    analog begin
        // codes from the logic levels
        code = (16 * (V(ft0) + V(ft1) + V(ft2) + V(ft3) + V(ft4) + V(ft5) + V(ft6) + V(ft7)
                    + V(ft8) + V(ft9) + V(ft10) + V(ft11) + V(ft12) + V(ft13) + V(ft14))
                + V(fb0) + 2 * V(fb1) + 4 * V(fb2) + 8 * V(fb3)) / vdd;
        band = (V(band0) + 2 * V(band1) + 4 * V(band2) + 8 * V(band3) + 16 * V(band4)
                + 32 * V(band5)) / vdd;

        f = (f_fit + slope * (code - code_fit) + bend * pow(code - code_fit, 2))
            * pow(band_ratio, band_fit - band);

        // held while div_start is high, running from the deck's start otherwise. Both are
        // off at time zero, where the transient's operating point is not flagged as static
        // and a running state would drive the leak to about 1e9 ns.
        hold = (1 + tanh((V(div_start) - vdd / 2) / (0.05 * vdd))) / 2;
        run = 1 - hold;
        if ($abstime <= 0) begin
            hold = 0;
            run = 0;
        end

        // restart: the phase u is drawn to restart_phase on the grid point nearest to the
        // state, so the delay stays within half a reference period. The target jumps by a
        // period half-way between grid points, far from any release.
        period = 1 / f_ref;
        held = $abstime - t_first - restart_phase * period;
        turns = floor(($abstime - t_first) / period + 0.5);
        target = 1e9 * (held - turns * period);

        I(drift) <+ 1e-9 * ddt(V(drift)) - run * (1 - f / (ratio * f_ref))
                   - hold * (1 + (target - V(drift)) * 1e-9 / hold_time);
        I(drift) <+ V(drift) / 1e12;
        x = 1e-9 * V(drift);

        // divided clock, rising where u is an integer
        u = f_ref * ($abstime - t_first - x);
        c = cos(`M_PI * duty);
        sharpness = ln(9) / (EDGE * 2 * `M_PI * f_ref * sin(`M_PI * duty));
        wave = (1 + tanh(sharpness * (sin(2 * `M_PI * u + asin(c)) - c))) / 2;

        // the output is low while held, as the divider's is, and opens again only in a low
        // part of the wave, so a release inside a high part makes no edge
        I(gate) <+ 1e-9 * ddt(V(gate)) - (run * (1 - V(gate)) * (1 - wave) - hold * V(gate))
                   * 1e-9 / hold_time;
        I(gate) <+ V(gate) / 1e12;
        V(div_clk) <+ vdd * V(gate) * wave;

        // step bound, fine through each edge and the hold, halving the way to the next edge
        cycle = u - floor(u);
        rate = max(f / ratio, f_ref);
        if (cycle < duty) begin
            remaining = (duty - cycle) / rate;
            since = cycle / rate;
        end else begin
            remaining = (1 - cycle) / rate;
            since = (cycle - duty) / rate;
        end
        if (hold > 1e-3)
            step = hold_time / 2;
        else if (remaining < 2 * EDGE || since < 2 * EDGE)
            step = EDGE / 10;
        else
            step = remaining / 2;
        $bound_step(step);
    end
endmodule
