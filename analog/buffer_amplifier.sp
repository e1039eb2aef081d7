.subckt buffer_amplifier inp inn out vdda vss

* bias
xrb vdda bias vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 16 uA reference
xmb bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy

* input stage
xmt1 tail1 bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten times the reference
xm1 o1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ area for offset under 2.5 mv
xm2 o1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ area for offset under 2.5 mv
xr1 vdda o1n vss sky130_fd_pr__res_high_po w=0.69 l=5 $ 2.4 kohm, low for a fast first stage
xr2 vdda o1p vss sky130_fd_pr__res_high_po w=0.69 l=5 $ 2.4 kohm, low for a fast first stage

* single-ended stage
xmt2 tail2 bias vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ about 230 ua so the output node is not slew bound
xm3 mirror o1n tail2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset divided by the first gain
xm4 out o1p tail2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset divided by the first gain
xm5 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rests near the inverter threshold
xm6 out mirror vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rests near the inverter threshold

.ends buffer_amplifier
