.subckt var_bias vf0 vf1 vf2 vf4 vf8 vf16 vdda vss
r0 vdda vf16 10k
r1 vf16 vf8 10k
r2 vf8 vf4 5k
r3 vf4 vf2 2.5k
r4 vf2 vf1 1.25k
r5 vf1 vf0 1.25k
r6 vf0 vss 40k
.ends var_bias
