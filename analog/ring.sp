.subckt delay_stage inp inn outp outn b0 b1 b2 b3 b4 b5 e0 e1 e2 e3 e4 e5 g0 g1 g2 g3 g4 g5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 d0 d1 d2 d3 vk vdda vss

* differential pair and tail
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ gain above two at the top band with 1.6 ma; double length for flicker noise
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ matched to m1
xrt0 tail vss vss sky130_fd_pr__res_high_po w=1.41 l=2.82 $ tail share of the fixed load, three times its conductance
xrt1 tail vss vss sky130_fd_pr__res_high_po w=1.41 l=2.82

* tail segments
* each follows its load segment at three times the conductance, so the swing and the
* common mode hold across the bank and the varactor window stays on the same c-v part
xrts0 tail sts0 vss sky130_fd_pr__res_high_po w=0.35 l=25.312 $ with its switch, three times load segment 0
xmts0 sts0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xrts1 tail sts1 vss sky130_fd_pr__res_high_po w=0.35 l=13.158 $ with its switch, three times load segment 1
xmts1 sts1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrts2 tail sts2 vss sky130_fd_pr__res_high_po w=0.35 l=6.497 $ with its switch, three times load segment 2
xmts2 sts2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.209 as=0.209 pd=2.02 ps=2.02
xrts3 tail sts3 vss sky130_fd_pr__res_high_po w=0.69 l=6.114 $ with its switch, three times load segment 3
xmts3 sts3 e3 vss vss sky130_fd_pr__nfet_01v8 w=1.53 l=0.15 ad=0.444 as=0.444 pd=3.64 ps=3.64
xrts4 tail sts4 vss sky130_fd_pr__res_high_po w=0.69 l=2.832 $ with its switch, three times load segment 4
xmts4 sts4 e4 vss vss sky130_fd_pr__nfet_01v8 w=3.03 l=0.15 ad=0.879 as=0.879 pd=6.64 ps=6.64
xrts5 tail sts5 vss sky130_fd_pr__res_high_po w=1.41 l=2.927 $ with its switch, three times load segment 5
xmts5 sts5 e5 vss vss sky130_fd_pr__nfet_01v8 w=5.62 l=0.15 ad=1.63 as=1.63 pd=11.82 ps=11.82

* fixed drain loads
xrlp vdda outp vss sky130_fd_pr__res_high_po w=1.41 l=4.26 $ load left with every band bit set
xrln vdda outn vss sky130_fd_pr__res_high_po w=1.41 l=4.26

* band bank
* a set bit switches off its load and tail segments and joins the bottom plates of its two
* capacitors, a virtual ground for the differential mode, so each acts as c to ground.
* every plate is kept at vk, on or off, so a bit switches no charge into the common mode
xrsp0 outp spp0 vss sky130_fd_pr__res_high_po w=0.35 l=81.719 $ load segment, fitted with the other bits over the bank
xmsp0 spp0 b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on-resistance near a tenth of its segment
xcbp0 outp ap0 sky130_fd_pr__cap_mim_m3_1 w=1.788 l=1.788 $ near 1 c, with its segment
xrkp0 ap0 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=74.153 $ r c near 3.5 ns, so an off capacitor leaves the node from 400 mhz up
xrsp1 outp spp1 vss sky130_fd_pr__res_high_po w=0.35 l=42.924 $ load segment, fitted with the other bits over the bank
xmsp1 spp1 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62
xcbp1 outp ap1 sky130_fd_pr__cap_mim_m3_1 w=2.554 l=2.554 $ near 2 c
xrkp1 ap1 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=36.335
xrsp2 outp spp2 vss sky130_fd_pr__res_high_po w=0.35 l=21.378 $ load segment, binary
xmsp2 spp2 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 ad=0.296 as=0.296 pd=2.62 ps=2.62
xcbp2 outp ap2 sky130_fd_pr__cap_mim_m3_1 w=3.636 l=3.636 $ 4 c
xrkp2 ap2 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.917
xrsp3 outp spp3 vss sky130_fd_pr__res_high_po w=0.35 l=10.294 $ load segment, binary
xmsp3 spp3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 ad=0.592 as=0.592 pd=4.66 ps=4.66
xcbp3 outp ap3 sky130_fd_pr__cap_mim_m3_1 w=5.191 l=5.191 $ 8 c
xrkp3 ap3 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.782
xrsp4 outp spp4 vss sky130_fd_pr__res_high_po w=0.35 l=4.812 $ load segment, binary
xmsp4 spp4 b4 vdda vdda sky130_fd_pr__pfet_01v8 w=4.04 l=0.15 ad=1.172 as=1.172 pd=8.66 ps=8.66
xcbp4 outp ap4 sky130_fd_pr__cap_mim_m3_1 w=7.407 l=7.407 $ 16 c
xrkp4 ap4 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.303
xrsp5 outp spp5 vss sky130_fd_pr__res_high_po w=0.69 l=4.818 $ load segment, fitted with the other bits over the bank
xmsp5 spp5 b5 vdda vdda sky130_fd_pr__pfet_01v8 w=7.49 l=0.15 ad=2.172 as=2.172 pd=15.56 ps=15.56
xcbp5 outp ap5 sky130_fd_pr__cap_mim_m3_1 w=10.445 l=10.445 $ near 32 c, 6 % under binary; with the shared plates its carry steps 83 to 142 codes
xrkp5 ap5 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.154

xrsn0 outn spn0 vss sky130_fd_pr__res_high_po w=0.35 l=81.719
xmsn0 spn0 b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbn0 outn an0 sky130_fd_pr__cap_mim_m3_1 w=1.788 l=1.788
xrkn0 an0 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=74.153
xrsn1 outn spn1 vss sky130_fd_pr__res_high_po w=0.35 l=42.924
xmsn1 spn1 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62
xcbn1 outn an1 sky130_fd_pr__cap_mim_m3_1 w=2.554 l=2.554
xrkn1 an1 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=36.335
xrsn2 outn spn2 vss sky130_fd_pr__res_high_po w=0.35 l=21.378
xmsn2 spn2 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 ad=0.296 as=0.296 pd=2.62 ps=2.62
xcbn2 outn an2 sky130_fd_pr__cap_mim_m3_1 w=3.636 l=3.636
xrkn2 an2 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.917
xrsn3 outn spn3 vss sky130_fd_pr__res_high_po w=0.35 l=10.294
xmsn3 spn3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 ad=0.592 as=0.592 pd=4.66 ps=4.66
xcbn3 outn an3 sky130_fd_pr__cap_mim_m3_1 w=5.191 l=5.191
xrkn3 an3 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.782
xrsn4 outn spn4 vss sky130_fd_pr__res_high_po w=0.35 l=4.812
xmsn4 spn4 b4 vdda vdda sky130_fd_pr__pfet_01v8 w=4.04 l=0.15 ad=1.172 as=1.172 pd=8.66 ps=8.66
xcbn4 outn an4 sky130_fd_pr__cap_mim_m3_1 w=7.407 l=7.407
xrkn4 an4 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.303
xrsn5 outn spn5 vss sky130_fd_pr__res_high_po w=0.69 l=4.818
xmsn5 spn5 b5 vdda vdda sky130_fd_pr__pfet_01v8 w=7.49 l=0.15 ad=2.172 as=2.172 pd=15.56 ps=15.56
xcbn5 outn an5 sky130_fd_pr__cap_mim_m3_1 w=10.445 l=10.445
xrkn5 an5 vk vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.154

* plate switches
xmb0 ap0 g0 an0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ width of one former grounded switch: in series with both plates it may have twice the on-resistance, and vk leaves it about half the overdrive
xmb1 ap1 g1 an1 vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.15 ad=0.258 as=0.258 pd=2.36 ps=2.36
xmb2 ap2 g2 an2 vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.499 as=0.499 pd=4.02 ps=4.02
xmb3 ap3 g3 an3 vss sky130_fd_pr__nfet_01v8 w=3.42 l=0.15 ad=0.992 as=0.992 pd=7.42 ps=7.42
xmb4 ap4 g4 an4 vss sky130_fd_pr__nfet_01v8 w=6.79 l=0.15 ad=1.969 as=1.969 pd=14.16 ps=14.16
xmb5 ap5 g5 an5 vss sky130_fd_pr__nfet_01v8 w=12.58 l=0.15 ad=3.648 as=3.648 pd=25.74 ps=25.74

* fine varactors, gates on the outputs
* every finger is 0.7/0.3 and a device of m fingers, so each keeps one finger's bin and
* threshold shift at every corner and the units track the binary bits
xvp0 c0 outp c0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4 $ unit of four fingers, 16 lsb; fine range of 1.6 band steps in the slowest band holding 400 mhz at ss
xvn0 c0 outn c0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp1 c1 outp c1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn1 c1 outn c1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp2 c2 outp c2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn2 c2 outn c2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp3 c3 outp c3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn3 c3 outn c3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp4 c4 outp c4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn4 c4 outn c4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp5 c5 outp c5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn5 c5 outn c5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp6 c6 outp c6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn6 c6 outn c6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp7 c7 outp c7 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn7 c7 outn c7 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp8 c8 outp c8 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn8 c8 outn c8 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp9 c9 outp c9 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn9 c9 outn c9 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp10 c10 outp c10 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn10 c10 outn c10 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp11 c11 outp c11 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn11 c11 outn c11 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp12 c12 outp c12 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn12 c12 outn c12 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp13 c13 outp c13 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn13 c13 outn c13 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp14 c14 outp c14 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvn14 c14 outn c14 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xvp15 d3 outp d3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2 $ two fingers over the whole window
xvn15 d3 outn d3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2
xvp16 d2 outp d2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one finger over the whole window
xvn16 d2 outn d2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xvp17 d1 outp d1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one finger over the middle half of the window
xvn17 d1 outn d1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xvp18 d0 outp d0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one finger over the middle quarter of the window
xvn18 d0 outn d0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98

* wire estimates
cwp outp vss 20f
cwn outn vss 20f
cwt tail vss 5f
.ends delay_stage

.subckt ring s1p s1n s2p s2n s3p s3n band0 band1 band2 band3 band4 band5 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3 vf0 vf4 vf6 vf10 vf12 vf16 vdda vss

* stages, third stage crossed
x1 s3n s3p s1p s1n bt0 bt1 bt2 bt3 bt4 bt5 bb0 bb1 bb2 bb3 bb4 bb5 gt0 gt1 gt2 gt3 gt4 gt5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 d0 d1 d2 d3 vk vdda vss delay_stage
x2 s1p s1n s2p s2n bt0 bt1 bt2 bt3 bt4 bt5 bb0 bb1 bb2 bb3 bb4 bb5 gt0 gt1 gt2 gt3 gt4 gt5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 d0 d1 d2 d3 vk vdda vss delay_stage
x3 s2p s2n s3p s3n bt0 bt1 bt2 bt3 bt4 bt5 bb0 bb1 bb2 bb3 bb4 bb5 gt0 gt1 gt2 gt3 gt4 gt5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 d0 d1 d2 d3 vk vdda vss delay_stage

* bottom plate level
xrvt vdda vk vss sky130_fd_pr__res_high_po w=2.82 l=16.4 $ vk near 0.37 vdda: an off plate swings about 0.45 v around it at ff, and one released at a peak stays above -0.2 v
xrvb vk vss vss sky130_fd_pr__res_high_po w=2.82 l=9.5 $ about 0.7 kohm at vk, which sees every bank capacitor through the keepers; at 7 kohm and at 1.4 kohm vk still moved after a 20 ns start and bent the first fine steps
xcv vk vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds vk while bits switch; the plate currents of a balanced ring cancel

* plate switch gates
* a capacitor joins at once and is released late. joining a plate pair that swings with
* the node throws away its energy and hurries the ring for a few cycles, and during a carry
* the capacitor still held slows it by as much. the long pull-down sets the corner spread
xigp0 gt0 bb0 vdda vdda sky130_fd_pr__pfet_01v8 w=7.87 l=0.15 ad=2.282 as=2.282 pd=16.32 ps=16.32 $ fast rise, so a capacitor joins with its load segment
xign0 rd0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.91 l=1.11 ad=0.264 as=0.264 pd=2.40 ps=2.40 $ shorter delay: in a hop across bit 0 alone nothing joins against it
xrgd0 gt0 rd0 vss sky130_fd_pr__res_high_po w=0.35 l=7.98
xcg0 gt0 vss sky130_fd_pr__cap_mim_m3_1 w=6.06 l=6.06 $ pads every gate line to about 85 ff, so the delays follow the resistors
xigp1 gt1 bb1 vdda vdda sky130_fd_pr__pfet_01v8 w=7.87 l=0.15 ad=2.282 as=2.282 pd=16.32 ps=16.32
xign1 rd1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.243 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the delay stretches at ss, where the ring recovers its amplitude slowest
xrgd1 gt1 rd1 vss sky130_fd_pr__res_high_po w=0.35 l=19.44 $ with the nfet, a release 1.9 ns late at ss, 1.1 ns at tt and 0.75 ns at ff
xcg1 gt1 vss sky130_fd_pr__cap_mim_m3_1 w=5.98 l=5.98
xigp2 gt2 bb2 vdda vdda sky130_fd_pr__pfet_01v8 w=7.87 l=0.15 ad=2.282 as=2.282 pd=16.32 ps=16.32
xign2 rd2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.243 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrgd2 gt2 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=19.44
xcg2 gt2 vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
xigp3 gt3 bb3 vdda vdda sky130_fd_pr__pfet_01v8 w=7.87 l=0.15 ad=2.282 as=2.282 pd=16.32 ps=16.32
xign3 rd3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.243 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrgd3 gt3 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=19.44
xcg3 gt3 vss sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
xigp4 gt4 bb4 vdda vdda sky130_fd_pr__pfet_01v8 w=7.87 l=0.15 ad=2.282 as=2.282 pd=16.32 ps=16.32
xign4 rd4 bb4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=1.11 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ near 0.55 of the delay of bits 1 to 3: a carry-in bit released while the bits below join wants less
xrgd4 gt4 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=11.30
xcg4 gt4 vss sky130_fd_pr__cap_mim_m3_1 w=4.93 l=4.93
xigp5 gt5 bb5 vdda vdda sky130_fd_pr__pfet_01v8 w=7.87 l=0.15 ad=2.282 as=2.282 pd=16.32 ps=16.32
xign5 rd5 bb5 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=1.11 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ near half the delay of bits 1 to 3, from the nfet alone
xrgd5 gt5 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=0.87
xcg5 gt5 vss sky130_fd_pr__cap_mim_m3_1 w=3.60 l=3.60

* band bit inputs
xibn0 bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 ad=0.490 as=0.490 pd=3.96 ps=3.96 $ each bit at a fanout near four, so the six bits switch together
xibp0 bb0 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=3.39 l=0.15 ad=0.983 as=0.983 pd=7.36 ps=7.36
xidn0 bt0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72 $ drives the load switches only
xidp0 bt0 bb0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 ad=0.331 as=0.331 pd=2.86 ps=2.86
xibn1 bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xibp1 bb1 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xidn1 bt1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.171 as=0.171 pd=1.76 ps=1.76
xidp1 bt1 bb1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.19 l=0.15 ad=0.345 as=0.345 pd=2.96 ps=2.96
xibn2 bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.81 l=0.15 ad=0.525 as=0.525 pd=4.20 ps=4.20
xibp2 bb2 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=3.61 l=0.15 ad=1.047 as=1.047 pd=7.80 ps=7.80
xidn2 bt2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.209 as=0.209 pd=2.02 ps=2.02
xidp2 bt2 bb2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.418 as=0.418 pd=3.46 ps=3.46
xibn3 bb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.07 l=0.15 ad=0.600 as=0.600 pd=4.72 ps=4.72
xibp3 bb3 band3 vdda vdda sky130_fd_pr__pfet_01v8 w=4.14 l=0.15 ad=1.201 as=1.201 pd=8.86 ps=8.86
xidn3 bt3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52
xidp3 bt3 bb3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48
xibn4 bb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.15 ad=0.745 as=0.745 pd=5.72 ps=5.72
xibp4 bb4 band4 vdda vdda sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 ad=1.494 as=1.494 pd=10.88 ps=10.88
xidn4 bt4 bb4 vss vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.15 ad=0.426 as=0.426 pd=3.52 ps=3.52
xidp4 bt4 bb4 vdda vdda sky130_fd_pr__pfet_01v8 w=2.95 l=0.15 ad=0.856 as=0.856 pd=6.48 ps=6.48
xibn5 bb5 band5 vss vss sky130_fd_pr__nfet_01v8 w=3.44 l=0.15 ad=0.998 as=0.998 pd=7.46 ps=7.46
xibp5 bb5 band5 vdda vdda sky130_fd_pr__pfet_01v8 w=6.87 l=0.15 ad=1.992 as=1.992 pd=14.32 ps=14.32
xidn5 bt5 bb5 vss vss sky130_fd_pr__nfet_01v8 w=2.34 l=0.15 ad=0.679 as=0.679 pd=5.26 ps=5.26
xidp5 bt5 bb5 vdda vdda sky130_fd_pr__pfet_01v8 w=4.67 l=0.15 ad=1.354 as=1.354 pd=9.92 ps=9.92

* fine bit inputs and varactor drivers
* the high side is a transmission gate because the low taps sit near the nfet threshold.
* a unit turning on draws its control charge from vf16 and one turning off returns it to
* vf0; the two return capacitors put the same charge back through fy at the same edge,
* so the ladder taps do not move together and a fine jump takes effect at once
xfin0 fx0 ft0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input inverter, minimum
xfip0 fx0 ft0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn0 fy0 fx0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp0 fy0 fx0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn0 c0 fy0 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ settles the control node well within a reference cycle
xfhp0 c0 fx0 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln0 c0 fx0 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh0 fy0 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ near half the unit's control charge over vdda; a fine jump of 84 codes lagged 50 ps without it at ss
xcfl0 fy0 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin1 fx1 ft1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip1 fx1 ft1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn1 fy1 fx1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp1 fy1 fx1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn1 c1 fy1 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp1 c1 fx1 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln1 c1 fx1 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh1 fy1 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl1 fy1 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin2 fx2 ft2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip2 fx2 ft2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn2 fy2 fx2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp2 fy2 fx2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn2 c2 fy2 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp2 c2 fx2 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln2 c2 fx2 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh2 fy2 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl2 fy2 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin3 fx3 ft3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip3 fx3 ft3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn3 fy3 fx3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp3 fy3 fx3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn3 c3 fy3 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp3 c3 fx3 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln3 c3 fx3 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh3 fy3 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl3 fy3 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin4 fx4 ft4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip4 fx4 ft4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn4 fy4 fx4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp4 fy4 fx4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn4 c4 fy4 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp4 c4 fx4 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln4 c4 fx4 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh4 fy4 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl4 fy4 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin5 fx5 ft5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip5 fx5 ft5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn5 fy5 fx5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp5 fy5 fx5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn5 c5 fy5 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp5 c5 fx5 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln5 c5 fx5 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh5 fy5 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl5 fy5 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin6 fx6 ft6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip6 fx6 ft6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn6 fy6 fx6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp6 fy6 fx6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn6 c6 fy6 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp6 c6 fx6 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln6 c6 fx6 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh6 fy6 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl6 fy6 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin7 fx7 ft7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip7 fx7 ft7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn7 fy7 fx7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp7 fy7 fx7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn7 c7 fy7 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp7 c7 fx7 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln7 c7 fx7 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh7 fy7 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl7 fy7 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin8 fx8 ft8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip8 fx8 ft8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn8 fy8 fx8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp8 fy8 fx8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn8 c8 fy8 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp8 c8 fx8 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln8 c8 fx8 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh8 fy8 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl8 fy8 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin9 fx9 ft9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip9 fx9 ft9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn9 fy9 fx9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp9 fy9 fx9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn9 c9 fy9 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp9 c9 fx9 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln9 c9 fx9 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh9 fy9 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl9 fy9 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin10 fx10 ft10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip10 fx10 ft10 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn10 fy10 fx10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp10 fy10 fx10 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn10 c10 fy10 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp10 c10 fx10 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln10 c10 fx10 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh10 fy10 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl10 fy10 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin11 fx11 ft11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip11 fx11 ft11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn11 fy11 fx11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp11 fy11 fx11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn11 c11 fy11 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp11 c11 fx11 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln11 c11 fx11 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh11 fy11 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl11 fy11 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin12 fx12 ft12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip12 fx12 ft12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn12 fy12 fx12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp12 fy12 fx12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn12 c12 fy12 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp12 c12 fx12 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln12 c12 fx12 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh12 fy12 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl12 fy12 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin13 fx13 ft13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip13 fx13 ft13 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn13 fy13 fx13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp13 fy13 fx13 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn13 c13 fy13 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp13 c13 fx13 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln13 c13 fx13 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh13 fy13 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl13 fy13 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin14 fx14 ft14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip14 fx14 ft14 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn14 fy14 fx14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp14 fy14 fx14 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn14 c14 fy14 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp14 c14 fx14 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln14 c14 fx14 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh14 fy14 vf16 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xcfl14 fy14 vf0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00
xfin15 fx15 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip15 fx15 fb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn15 fy15 fx15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp15 fy15 fx15 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn15 d0 fy15 vf10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp15 d0 fx15 vf10 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln15 d0 fx15 vf6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfin16 fx16 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip16 fx16 fb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn16 fy16 fx16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp16 fy16 fx16 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn16 d1 fy16 vf12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp16 d1 fx16 vf12 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln16 d1 fx16 vf4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfin17 fx17 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip17 fx17 fb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn17 fy17 fx17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp17 fy17 fx17 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn17 d2 fy17 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp17 d2 fx17 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln17 d2 fx17 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh17 fy17 vf16 sky130_fd_pr__cap_mim_m3_1 w=1.00 l=1.00
xcfl17 fy17 vf0 sky130_fd_pr__cap_mim_m3_1 w=1.00 l=1.00
xfin18 fx18 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip18 fx18 fb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xftn18 fy18 fx18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xftp18 fy18 fx18 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhn18 d3 fy18 vf16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfhp18 d3 fx18 vf16 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfln18 d3 fx18 vf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcfh18 fy18 vf16 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41
xcfl18 fy18 vf0 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41

* wire estimates
cwb0 bt0 vss 10f
cwb1 bt1 vss 10f
cwb2 bt2 vss 10f
cwb3 bt3 vss 10f
cwb4 bt4 vss 10f
cwb5 bt5 vss 10f
cwg0 gt0 vss 10f
cwg1 gt1 vss 10f
cwg2 gt2 vss 10f
cwg3 gt3 vss 10f
cwg4 gt4 vss 10f
cwg5 gt5 vss 10f
cwc0 c0 vss 10f
cwc1 c1 vss 10f
cwc2 c2 vss 10f
cwc3 c3 vss 10f
cwc4 c4 vss 10f
cwc5 c5 vss 10f
cwc6 c6 vss 10f
cwc7 c7 vss 10f
cwc8 c8 vss 10f
cwc9 c9 vss 10f
cwc10 c10 vss 10f
cwc11 c11 vss 10f
cwc12 c12 vss 10f
cwc13 c13 vss 10f
cwc14 c14 vss 10f
cwd0 d0 vss 10f
cwd1 d1 vss 10f
cwd2 d2 vss 10f
cwd3 d3 vss 10f
.ends ring
