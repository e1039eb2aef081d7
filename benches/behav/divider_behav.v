`timescale 1ps/1ps
module divider_behav (input clk, input start, input [4:0] ratio, output reg out);
  reg [4:0] count;

  initial begin
    count = 0;
    out = 0;
  end

  // the first edge after start falls comes ratio clk cycles later
  always @(posedge clk) begin
    if (start) begin
      count <= 0;
      out <= 0;
    end else if (count == ratio - 1) begin
      count <= 0;
      out <= 1;
    end else begin
      count <= count + 1;
      if (count == (ratio >> 1) - 1) out <= 0;
    end
  end
endmodule
