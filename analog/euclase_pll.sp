.subckt euclase_pll ref_in phase0 phase1 phase2 phase3 phase4 phase5 ref_clk div_clk
+ band0 band1 band2 band3 band4 band5
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3
+ n0 n1 n2 n3 n4 div_start
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 tdc_sign
+ vdda vddd vss

* reference path
xref ref_in ref_clk vddd vss ref_buffer

* oscillator and bias
xring s1p s1n s2p s2n s3p s3n band0 band1 band2 band3 band4 band5
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3
+ vf0 vf4 vf6 vf10 vf12 vf16 vdda vss ring
xbias vf0 vf4 vf6 vf10 vf12 vf16 vdda vss var_bias

* buffers, one bias line for all nine amplifiers
xbufbias nbias vdda vss buffer_bias

* phases, each ring node on one positive and one negative input
xphase0 s1p s1n phase0 nbias vdda vss phase_buffer
xphase1 s2p s2n phase1 nbias vdda vss phase_buffer
xphase2 s3p s3n phase2 nbias vdda vss phase_buffer
xphase3 s1n s1p phase3 nbias vdda vss phase_buffer
xphase4 s2n s2p phase4 nbias vdda vss phase_buffer
xphase5 s3n s3p phase5 nbias vdda vss phase_buffer

* divider path, dummies keep the ring nodes equally loaded
xdivbuf s1p s1n div_in nbias vdda vss div_buffer
xdummy2 s2p s2n nbias vdda vss div_buffer_dummy
xdummy3 s3p s3n nbias vdda vss div_buffer_dummy
xdiv div_in n0 n1 n2 n3 n4 div_start div_clk vddd vss divider

* detector
xpfd ref_clk div_clk start stop sign vddd vss pfd
xtdc start stop sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ tdc_sign vddd vss tdc

* estimated routes between blocks
cw_refclk ref_clk vss 30f $ estimate: 150 um to detector and logic
cw_divclk div_clk vss 30f $ estimate: 150 um to detector and logic
cw_divin div_in vss 10f $ estimate: 50 um buffer to divider
cw_start start vss 5f $ estimate: detector to tdc
cw_stop stop vss 5f $ estimate: detector to tdc
.ends euclase_pll
