`timescale 1ps/1ps

module loop_harness
    import euclase_registers::*;
(
    input  logic [26:0] in_vec,
    output logic [24:0] out_vec,
    output logic [11:0] status_vec
);

    logic        ref_clk;
    logic        div_clk;
    logic        tdc_sign;
    logic [23:0] tdc_q;
    logic        rst_n;
    logic [2:0]  reg_addr = STATUS;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic [5:0]  band;
    logic [14:0] fine_therm;
    logic [3:0]  fine_bin;
    logic [4:0]  div_n;
    logic        div_start;
    logic        lock;
    logic        lost_lock;
    logic [3:0]  state;
    logic [3:0]  step = 4'd0;
    logic [7:0]  values [0:7];
    logic [2:0]  addresses [0:7];

    assign {ref_clk, div_clk, tdc_sign, tdc_q} = in_vec;

    // a transistor run that is not to wait for the ring's settling after the register writes
    // holds the preset's codes on the ring from its start until the logic's own outputs first
    // equal them, so the ring never sees the reset codes. The fine code is the preset with
    // its fraction rounded half up, as the logic drives it
    logic        holding = 1'b0;
    logic [24:0] preset_codes;

    initial
        if (given("hold_presets")) begin
            logic [7:0]  band_preset;
            logic [16:0] rounded;
            logic [7:0]  fine_driven;
            band_preset = setting("band");
            rounded = {1'b0, setting("fine"), optional_setting("fraction")} + 17'd128;
            fine_driven = rounded[16] ? 8'd255 : rounded[15:8];
            preset_codes = {band_preset[5:0], 15'((16'd1 << fine_driven[7:4]) - 16'd1), fine_driven[3:0]};
            holding = 1'b1;
        end

    always @(band or fine_therm or fine_bin or holding)
        if (holding && {band, fine_therm, fine_bin} == preset_codes) begin
            holding = 1'b0;
            $display("loop_harness: logic holds the presets from %0d ps", $time);
        end

    // ivlng carries at most 32 bits a port, so the outputs are split in two
    assign out_vec = holding ? preset_codes : {band, fine_therm, fine_bin};
    assign status_vec = {div_n, div_start, lock, lost_lock, state};

    euclase_logic dut (.*);

    function automatic logic [7:0] setting(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "loop_harness: plusarg +%s= missing", name);
        return value[7:0];
    endfunction

    function automatic logic [7:0] optional_setting(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            value = 0;
        return value[7:0];
    endfunction

    // a falling edge on rst_n resets the logic before the first reference edge
    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
    end

    // registers left at their reset value are not written, so the preamble is as short as
    // the plusargs allow; fine clears fraction, and ctrl goes last
    int writes = 0;

    task automatic add_write(input logic [2:0] address, input logic [7:0] value);
        addresses[writes] = address;
        values[writes] = value;
        writes++;
    endtask

    function automatic bit given(input string name);
        int value;
        return $value$plusargs({name, "=%d"}, value);
    endfunction

    initial begin
        add_write(BAND, setting("band"));
        add_write(FINE, setting("fine"));
        if (given("fraction"))
            add_write(FRACTION, optional_setting("fraction"));
        add_write(GAIN, setting("gain"));
        if (given("bw"))
            add_write(BW, optional_setting("bw"));
        if (given("lock_count"))
            add_write(LOCK_COUNT, optional_setting("lock_count"));
        add_write(NDIV, setting("ndiv"));
        add_write(CTRL, setting("ctrl"));
    end

    // reset for one reference cycle, two more for the synchroniser, then one write a cycle
    always @(posedge ref_clk)
        if (step < 4'd1) begin
            rst_n <= 1'b0;
            step <= step + 4'd1;
        end else if (step < 4'd3) begin
            rst_n <= 1'b1;
            step <= step + 4'd1;
        end else if (step < 4'd3 + 4'(writes)) begin
            reg_we <= 1'b1;
            reg_addr <= addresses[step - 4'd3];
            reg_wdata <= values[step - 4'd3];
            step <= step + 4'd1;
        end else begin
            reg_we <= 1'b0;
            reg_addr <= STATUS;
        end

    assign state = (step == 4'd3 + 4'(writes) && !reg_we) ? reg_rdata[7:4] : 4'd0;

    // integrator with its 18 fraction bits at every reference edge, so a run's state can
    // be read exactly where the fine code alone is off by up to a code
    string integrator_path;
    int integrator_log = 0;

    initial
        if ($value$plusargs("integrator_log%s", integrator_path)) begin
            integrator_log = $fopen(integrator_path, "w");
            if (integrator_log == 0)
                $fatal(1, "loop_harness: cannot write %s", integrator_path);
        end

    always @(posedge ref_clk)
        if (integrator_log != 0) begin
            $fdisplay(integrator_log, "%0d %0d %0d", $time, dut.filter.integrator, dut.filter.fine);
            $fflush(integrator_log);
        end

endmodule
