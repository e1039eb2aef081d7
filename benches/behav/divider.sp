* out is driven by the steps harness, whose divider counts clk
.subckt divider clk n0 n1 n2 n3 n4 start out vddd vss
cclk clk vss 10f
rout out vss 1meg
.ends divider
