.subckt ref_buffer in out vddd vss
bout o 0 v = 0.9 * (1 + tanh(20 * (v(in) - 0.9)))
rout o out 200
cin in vss 5f
.ends ref_buffer
