`timescale 1ps/1ps
// ivlng carries at most 32 bits a port
module steps_harness (input [27:0] in_vec, output [24:0] out_vec, output [11:0] status_vec, output [25:0] model_vec);
  wire ref_clk = in_vec[27];
  wire div_in = in_vec[26];
  wire div_clk_in = in_vec[25];
  wire sign_in = in_vec[24];
  wire [23:0] taps_in = in_vec[23:0];

  integer behavioural_divider, behavioural_detector, step_ps;
  initial begin
    if (!$value$plusargs("behavioural_divider=%d", behavioural_divider)
        || !$value$plusargs("behavioural_detector=%d", behavioural_detector)
        || !$value$plusargs("step_ps=%d", step_ps))
      $fatal(1, "steps_harness: +behavioural_divider, +behavioural_detector and +step_ps are needed");
  end

  wire [36:0] loop_out;
  wire div_clk_model, sign_model;
  wire [23:0] taps_model;
  wire [4:0] ratio = loop_out[11:7];
  wire div_start = loop_out[6];

  wire div_clk = behavioural_divider ? div_clk_model : div_clk_in;
  wire sign = behavioural_detector ? sign_model : sign_in;
  wire [23:0] taps = behavioural_detector ? taps_model : taps_in;

  divider_behav divider (.clk(div_in), .start(div_start), .ratio(ratio), .out(div_clk_model));
  detector_behav detector (.ref_clk(ref_clk), .div_clk(div_clk), .step_ps(step_ps[15:0]), .sign(sign_model), .taps(taps_model));
  loop_harness core (.in_vec({ref_clk, div_clk, sign, taps}), .out_vec(loop_out[36:12]), .status_vec(loop_out[11:0]));

  assign out_vec = loop_out[36:12];
  assign status_vec = loop_out[11:0];
  assign model_vec = {div_clk_model, sign_model, taps_model};
endmodule
