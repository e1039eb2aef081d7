* the behavioural buffers take no bias
.subckt buffer_bias nbias vdda vss
rbias nbias vss 1meg
.ends buffer_bias
