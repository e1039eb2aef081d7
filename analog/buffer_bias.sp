.subckt buffer_bias nbias vdda vss

* reference shared by the nine buffer amplifiers
* the line carries about 3.7 pf of tail gates, so the reference runs near 200 ua to
* charge it within 20 ns of a power-up
xrb vdda nbias vss sky130_fd_pr__res_high_po w=0.35 l=5 $ about 195 ua at tt
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ tails of 20 and 28 um take 0.83 and 1.17 of the reference
cwnbias nbias vss 40f $ wire estimate, line to nine amplifiers
.ends buffer_bias
