`timescale 1ps/1ps
module detector_behav (input ref_clk, input div_clk, input [15:0] step_ps, output reg sign, output reg [23:0] taps);
  reg ref_seen, div_seen, pending_sign;
  realtime launched;
  integer count, k;

  initial begin
    ref_seen = 0;
    div_seen = 0;
    pending_sign = 0;
    sign = 0;
    taps = 0;
    launched = 0;
  end

  always @(posedge ref_clk) begin
    if (!div_seen) begin
      pending_sign = 1;
      launched = $realtime;
    end
    ref_seen = 1;
  end

  always @(posedge div_clk) begin
    if (!ref_seen) begin
      pending_sign = 0;
      launched = $realtime;
    end
    div_seen = 1;
  end

  // the later edge samples the line; reset 150 ps after both, as a detector with a delayed reset
  always @(posedge (ref_seen & div_seen)) begin
    count = $rtoi(($realtime - launched) / step_ps);
    if (count > 24) count = 24;
    for (k = 0; k < 24; k = k + 1) taps[k] = (k < count);
    sign = pending_sign;
    #150;
    ref_seen = 0;
    div_seen = 0;
  end
endmodule
