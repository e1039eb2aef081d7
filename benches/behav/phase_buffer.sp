.subckt phase_buffer inp inn out bias vdda vss
bout o 0 v = 0.9 * (1 + tanh(40 * (v(inp) - v(inn))))
rout o out 200
cin inp vss 5f
cinn inn vss 5f
.ends phase_buffer
