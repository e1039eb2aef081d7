.subckt ref_buffer in out vddd vss

* input stage
xmp1 mid in vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ threshold near mid-supply with the nfet below
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small gate load on the 50 ohm pad

* output stage
xmp2 out mid vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fast edge into the detector and ref_clk route
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall matched to rise

cwmid mid vss 1f $ wire estimate
cwout out vss 3f $ wire estimate, route outside the cell is the user's
.ends ref_buffer
