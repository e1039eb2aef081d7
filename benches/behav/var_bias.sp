.subckt var_bias vf0 vf4 vf6 vf10 vf12 vf16 vdda vss
r0 vdda vf16 40k
r1 vf16 vf12 2.5k
r2 vf12 vf10 1.25k
r3 vf10 vf6 2.5k
r4 vf6 vf4 1.25k
r5 vf4 vf0 2.5k
r6 vf0 vss 40k
.ends var_bias
