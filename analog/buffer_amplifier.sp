.subckt buffer_amplifier inp inn out bias vdda vss

* input stage
xmt1 tail1 bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.83 of the shared reference; wide, so its vdsat leaves headroom under the pair at ss
xm1 o1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=17 l=0.6 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ about 47 ff an input, so the top band clears 1 ghz at ss; its offset is 0.3 ps of delay sigma
xm2 o1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=17 l=0.6 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ matched to m1
xr1 vdda o1n vss sky130_fd_pr__res_high_po w=1.41 l=10 $ 2.4 kohm, low for a fast first stage; four times the area
xr2 vdda o1p vss sky130_fd_pr__res_high_po w=1.41 l=10 $ matched to r1

* single-ended stage
xmt2 tail2 bias vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ about 230 ua so the output node is not slew bound
xm3 mirror o1n tail2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset divided by the first gain; four times the area was too slow at ss
xm4 out o1p tail2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset divided by the first gain
xm5 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rests near the inverter threshold
xm6 out mirror vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rests near the inverter threshold

.ends buffer_amplifier
