* outputs are driven by the steps harness
.subckt tdc start stop sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ sign_out vddd vss
.ends tdc
