`include "constants.vams"
`include "disciplines.vams"

module settling_oscillator(band0, band1, band2, band3, band4, band5,
        ft0, ft1, ft2, ft3, ft4, ft5, ft6, ft7, ft8, ft9, ft10, ft11, ft12, ft13, ft14,
        fb0, fb1, fb2, fb3, div_clk);

    input band0, band1, band2, band3, band4, band5;
    input ft0, ft1, ft2, ft3, ft4, ft5, ft6, ft7, ft8, ft9, ft10, ft11, ft12, ft13, ft14;
    input fb0, fb1, fb2, fb3;
    output div_clk;
    electrical band0, band1, band2, band3, band4, band5;
    electrical ft0, ft1, ft2, ft3, ft4, ft5, ft6, ft7, ft8, ft9, ft10, ft11, ft12, ft13, ft14;
    electrical fb0, fb1, fb2, fb3;
    electrical div_clk;

    // delay gained since the start, in ns
    electrical drift;

    parameter real vdd = 1.8 from (0:inf);
    parameter real f_ref = 50e6 from (0:inf);
    parameter real ratio = 16 from (0:inf);
    parameter integer band_fit = 14 from [0:63];
    parameter real band_ratio = 1.02 from (0:inf);
    parameter real code_fit = 128.0;
    parameter real f_fit = 800e6 from (0:inf);
    parameter real slope = 2e5;
    parameter real bend = 0.0;
    parameter real t_first = 100e-9;
    parameter real t_start = t_first - 0.5 / f_ref;
    parameter real error0 = 0.0;
    // edge is a Verilog-AMS keyword, hence the capitals. ngspice matches parameter
    // names without case, so netlists still set edge.
    parameter real EDGE = 100e-12 from (0:inf);
    parameter real duty = 0.25 from (0:1);

    localparam real gate_width = 10e-12;

    real code, band, f, gate, x, u, c, sharpness, cycle, remaining, since, step;

    analog begin
        // codes from the logic levels
        code = (16 * (V(ft0) + V(ft1) + V(ft2) + V(ft3) + V(ft4) + V(ft5) + V(ft6) + V(ft7)
                    + V(ft8) + V(ft9) + V(ft10) + V(ft11) + V(ft12) + V(ft13) + V(ft14))
                + V(fb0) + 2 * V(fb1) + 4 * V(fb2) + 8 * V(fb3)) / vdd;
        band = (V(band0) + 2 * V(band1) + 4 * V(band2) + 8 * V(band3) + 16 * V(band4)
                + 32 * V(band5)) / vdd;

        f = (f_fit + slope * (code - code_fit) + bend * pow(code - code_fit, 2))
            * pow(band_ratio, band_fit - band);

        // close the gate at time zero. The transient's operating point is not flagged as
        // static here, and an open gate would drive the leak to about 1e9 ns.
        gate = (1 + tanh(($abstime - t_start) / gate_width)) / 2;
        if ($abstime <= 0)
            gate = 0;

        // divided-edge delay against the ideal edges
        I(drift) <+ 1e-9 * ddt(V(drift)) - gate * (1 - f / (ratio * f_ref));
        I(drift) <+ V(drift) / 1e12;
        x = error0 + 1e-9 * V(drift);

        // divided clock, rising where u is an integer
        u = f_ref * ($abstime - t_first - x);
        c = cos(`M_PI * duty);
        sharpness = ln(9) / (EDGE * 2 * `M_PI * f_ref * sin(`M_PI * duty));
        V(div_clk) <+ vdd * gate * (1 + tanh(sharpness * (sin(2 * `M_PI * u + asin(c)) - c))) / 2;

        // step bound, fine through each edge and the gate, halving the way to the next
        cycle = u - floor(u);
        if (cycle < duty) begin
            remaining = (duty - cycle) / f_ref;
            since = cycle / f_ref;
        end else begin
            remaining = (1 - cycle) / f_ref;
            since = (cycle - duty) / f_ref;
        end
        if (abs($abstime - t_start) < 10 * gate_width)
            step = gate_width / 5;
        else if (remaining < 2 * EDGE || since < 2 * EDGE)
            step = EDGE / 10;
        else if ($abstime < t_start)
            step = min(remaining, t_start - $abstime) / 2;
        else
            step = remaining / 2;
        $bound_step(step);
    end
endmodule
