.subckt var_bias vf0 vf4 vf6 vf10 vf12 vf16 vdda vss

* threshold reference
* a threshold over an xhigh_po resistor, which is flat with temperature in the kit's model
xm1 gate2 gate1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long and wide, near its threshold
xm2 mirror gate2 gate1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the threshold across the resistor
xrset gate1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ about 14 ua
xp1 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold leaves m2 in saturation
xp2 gate2 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcgate2 gate2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole of the loop, which rings without it

* ptat reference
* two nfets at 1 and 8 times the width in weak inversion, their gate difference across a resistor
xm3 ptat_n ptat_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 10 ua
xm4 ptat_p ptat_n ptat_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 $ ratio 8 gives about 75 mv
xrptat ptat_s vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1 $ about 10 ua
xp4 ptat_n ptat_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5 ptat_p ptat_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* each loop also rests with no current, which a uic transient starts in, so a sense
* inverter holds a weak pull-down on the mirror gates until the loop conducts
xsensep1 start1 gate2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ threshold near 0.8 v, well under gate2 in operation
xsensen1 start1 gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart1 mirror start1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off in operation
xsensep2 start2 vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the threshold sits near 0.4 v
xsensen2 start2 ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstart2 ptat_p start2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ladder feed, half from each reference so the taps rise about 1 mv/k
xp3 vf16 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12
xp6 vf16 ptat_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16

* ladder
xrbot vf0 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.0 $ places vf0 near 0.53 v at 27 c
xru0 vf0 n1 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11 $ one sixteenth of the window
xru1 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru2 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru3 n3 vf4 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru4 vf4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru5 n5 vf6 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru6 vf6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru7 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru8 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru9 n9 vf10 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru10 vf10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru11 n11 vf12 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru12 vf12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru13 n13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru14 n14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11
xru15 n15 vf16 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=11

* tap decoupling
xcdvf0 vf0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pf; the taps move together, and all six against the bottom resistor set the recovery
xcdvf4 vf4 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdvf6 vf6 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdvf10 vf10 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdvf12 vf12 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdvf16 vf16 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire estimates
cwvf0 vf0 vss 15f
cwvf4 vf4 vss 15f
cwvf6 vf6 vss 15f
cwvf10 vf10 vss 15f
cwvf12 vf12 vss 15f
cwvf16 vf16 vss 15f
.ends var_bias
