.subckt tdc_stage in out vddd vss
xmp out in vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ rise matched to fall
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ step set by this drive into the next stage and one sense-amp gate
cwtap out vss 1f $ wire estimate, tap to its sense amp
.ends tdc_stage

.subckt tdc_sense inp inn clk q vddd vss

* strongarm comparator
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ resolves well inside the stop pulse
xminp xp inp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input pair, light load on the tap, offset well under a step
xminn xn inn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input pair
xmlatp op on xp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ latch gain
xmlatn on op xn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ latch gain
xmlpp op on vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ latch restore
xmlpn on op vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ latch restore
xmprep op clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, minimum
xmpren on clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, minimum
xmprexp xp clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, clears memory
xmprexn xn clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, clears memory

* holding latch
xmsp1 set op vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand pull-up
xmsp2 set reset vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand pull-up
xmsn1 set op sx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
xmsn2 sx reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
xmrp1 reset on vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand pull-up
xmrp2 reset set vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand pull-up
xmrn1 reset on rx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
xmrn2 rx set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
xmqp q reset vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output drive to the logic
xmqn q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output drive to the logic

cwop op vss 0.5f $ wire estimate
cwon on vss 0.5f $ wire estimate
cwq q vss 1f $ wire estimate
.ends tdc_sense

.subckt tdc start stop sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 sign_out vddd vss

* launch
* the launch buffer copies the clock buffer and its load, so start and stop
* reach the line and the comparators through matched delays
xmlaunchp1 start_b start vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the clock input inverter
xmlaunchn1 start_b start vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the clock input inverter
xmlaunchp2 launch start_b vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ copy of the clock driver
xmlaunchn2 launch start_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ copy of the clock driver
xmlaunchloadn vss launch vss vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 ad=10.4 as=10.4 pd=72.6 ps=72.6 $ gate load of the 24 comparator tails
xmlaunchloadp vddd launch vddd vddd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 ad=11.7 as=11.7 pd=81.2 ps=81.2 $ gate load of the 96 precharge devices
cwlaunch launch vss 30f $ wire estimate, copy of the clock spine

* delay line
xstagelaunch launch n0 vddd vss tdc_stage
xstage0 n0 n1 vddd vss tdc_stage
xstage1 n1 n2 vddd vss tdc_stage
xstage2 n2 n3 vddd vss tdc_stage
xstage3 n3 n4 vddd vss tdc_stage
xstage4 n4 n5 vddd vss tdc_stage
xstage5 n5 n6 vddd vss tdc_stage
xstage6 n6 n7 vddd vss tdc_stage
xstage7 n7 n8 vddd vss tdc_stage
xstage8 n8 n9 vddd vss tdc_stage
xstage9 n9 n10 vddd vss tdc_stage
xstage10 n10 n11 vddd vss tdc_stage
xstage11 n11 n12 vddd vss tdc_stage
xstage12 n12 n13 vddd vss tdc_stage
xstage13 n13 n14 vddd vss tdc_stage
xstage14 n14 n15 vddd vss tdc_stage
xstage15 n15 n16 vddd vss tdc_stage
xstage16 n16 n17 vddd vss tdc_stage
xstage17 n17 n18 vddd vss tdc_stage
xstage18 n18 n19 vddd vss tdc_stage
xstage19 n19 n20 vddd vss tdc_stage
xstage20 n20 n21 vddd vss tdc_stage
xstage21 n21 n22 vddd vss tdc_stage
xstage22 n22 n23 vddd vss tdc_stage
xstage23 n23 n24 vddd vss tdc_stage
xstage24 n24 n25 vddd vss tdc_stage
xmloadfirst vss n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches the sense-amp gate on every later tap

* comparator reference
* taps are compared with mid-supply, since a pair of adjacent taps crosses near
* a rail on every other tap, where the nmos input pair is off
xrefup vddd reference vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 100 kohm pair, 9 uA
xrefdown reference vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same as up
xrefdecouple reference vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds kickback of 24 comparators under 10 mV

* sampling clock
xmclkp1 stop_b stop vddd vddd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input inverter
xmclkn1 stop_b stop vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input inverter
xmclkp2 clk stop_b vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ drives 24 comparators
xmclkn2 clk stop_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ drives 24 comparators
cwclk clk vss 30f $ wire estimate, clock spine along the line

* tap comparators
* odd taps rise and even taps fall as the edge passes
xsense0 n1 reference clk q0 vddd vss tdc_sense
xsense1 reference n2 clk q1 vddd vss tdc_sense
xsense2 n3 reference clk q2 vddd vss tdc_sense
xsense3 reference n4 clk q3 vddd vss tdc_sense
xsense4 n5 reference clk q4 vddd vss tdc_sense
xsense5 reference n6 clk q5 vddd vss tdc_sense
xsense6 n7 reference clk q6 vddd vss tdc_sense
xsense7 reference n8 clk q7 vddd vss tdc_sense
xsense8 n9 reference clk q8 vddd vss tdc_sense
xsense9 reference n10 clk q9 vddd vss tdc_sense
xsense10 n11 reference clk q10 vddd vss tdc_sense
xsense11 reference n12 clk q11 vddd vss tdc_sense
xsense12 n13 reference clk q12 vddd vss tdc_sense
xsense13 reference n14 clk q13 vddd vss tdc_sense
xsense14 n15 reference clk q14 vddd vss tdc_sense
xsense15 reference n16 clk q15 vddd vss tdc_sense
xsense16 n17 reference clk q16 vddd vss tdc_sense
xsense17 reference n18 clk q17 vddd vss tdc_sense
xsense18 n19 reference clk q18 vddd vss tdc_sense
xsense19 reference n20 clk q19 vddd vss tdc_sense
xsense20 n21 reference clk q20 vddd vss tdc_sense
xsense21 reference n22 clk q21 vddd vss tdc_sense
xsense22 n23 reference clk q22 vddd vss tdc_sense
xsense23 reference n24 clk q23 vddd vss tdc_sense

* sign sample
* the flop clocks after the line sample, once the detector's arbiter has settled
xmsignp sign_b sign vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input inverter
xmsignn sign_b sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input inverter
xsigndelay clk vss vss vddd vddd clk_sign sky130_fd_sc_hd__clkdlybuf4s25_1
xsignflop clk_sign sign_b vss vss vddd vddd sign_held_b sky130_fd_sc_hd__dfxtp_1
xmsignoutp sign_out sign_held_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output drive to the logic
xmsignoutn sign_out sign_held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output drive to the logic
cwsignout sign_out vss 1f $ wire estimate
.ends tdc
