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
    // ivlng carries at most 32 bits a port, so the outputs are split in two
    assign out_vec = {band, fine_therm, fine_bin};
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

    initial begin
        addresses[0] = BAND;
        addresses[1] = FINE;
        addresses[2] = FRACTION;
        addresses[3] = GAIN;
        addresses[4] = BW;
        addresses[5] = LOCK_COUNT;
        addresses[6] = NDIV;
        addresses[7] = CTRL;
        values[0] = setting("band");
        values[1] = setting("fine");
        values[2] = optional_setting("fraction");
        values[3] = setting("gain");
        values[4] = setting("bw");
        values[5] = setting("lock_count");
        values[6] = setting("ndiv");
        values[7] = setting("ctrl");
    end

    // reset for one reference cycle, two more for the synchroniser, then one write a cycle, so
    // that ctrl is still written on edge 11 with the fraction added
    always @(posedge ref_clk)
        if (step < 4'd1) begin
            rst_n <= 1'b0;
            step <= step + 4'd1;
        end else if (step < 4'd3) begin
            rst_n <= 1'b1;
            step <= step + 4'd1;
        end else if (step < 4'd11) begin
            reg_we <= 1'b1;
            reg_addr <= addresses[step - 4'd3];
            reg_wdata <= values[step - 4'd3];
            step <= step + 4'd1;
        end else begin
            reg_we <= 1'b0;
            reg_addr <= STATUS;
        end

    assign state = (step == 4'd11 && !reg_we) ? reg_rdata[7:4] : 4'd0;

endmodule
