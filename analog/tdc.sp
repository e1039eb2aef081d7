.subckt tdc_stage in out vddd vss
xmp out in vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ rise matched to fall
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the step into the next stage and one sense-amp gate
cwtap out vss 1f $ wire estimate, tap to its sense amp
.ends tdc_stage

.subckt tdc_sense inp inn clk q vddd vss

* strongarm comparator
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short decision delay, sets the first code at ss
xminp xp inp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input pair, light load on the tap
xminn xn inn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input pair
xmlatp op on xp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch gain, fast regeneration
xmlatn on op xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch gain, fast regeneration
xmlpp op on vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ latch restore
xmlpn on op vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ latch restore
* xp and xn are not precharged, they charge through the latch pair to a threshold
* below vddd
xmprep op clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, minimum
xmpren on clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge, minimum

* holding latch
* q is taken from the set nand itself and drives the logic
xmsp1 q op vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand pull-up
xmsp2 q reset vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand pull-up
xmsn1 q op sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair
xmsn2 sx reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair
xmrp1 reset on vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand pull-up
xmrp2 reset q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nand pull-up
xmrn1 reset on rx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair
xmrn2 rx q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair

cwop op vss 0.5f $ wire estimate
cwon on vss 0.5f $ wire estimate
cwq q vss 1f $ wire estimate
.ends tdc_sense

.subckt tdc start stop sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 sign_out vddd vss

* comparator delay copy
* the line starts when a copy comparator decides, so that the launch follows the
* comparators' delay, which outgrows the line step at ss
xmstartloadp vddd start vddd vddd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ with the copy below, start sees the clock input inverter
xmstartloadn vss start vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ with the copy below, start sees the clock input inverter
xmstartsignloadp vddd start vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the sign clock inverter on stop
xmstartsignloadn vss start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches the sign clock inverter on stop
xmcopyclkp1 copy_clk_b start vddd vddd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ quarter of the clock input inverter
xmcopyclkn1 copy_clk_b start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the clock input inverter
xmcopyclkp2 copy_clk copy_clk_b vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the clock driver
xmcopyclkn2 copy_clk copy_clk_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter of the clock driver
xmcopyloadn vss copy_clk vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ quarter of the spine gate load, less the copy below
xmcopyloadp vddd copy_clk vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ quarter of the spine gate load, less the copy below
cwcopyclk copy_clk vss 7.5f $ wire estimate, quarter of the clock spine
xmcopytail copy_tail copy_clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as a tap comparator
xmcopyinp copy_xp vddd copy_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice a tap input, follows the comparators over corners without overshoot, held high
xmcopyinn copy_xn vss copy_tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice a tap input, follows the comparators over corners without overshoot, held low
xmcopylatp copy_op copy_on copy_xp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as a tap comparator
xmcopylatn copy_on copy_op copy_xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as a tap comparator
xmcopylpp copy_op copy_on vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as a tap comparator
xmcopylpn copy_on copy_op vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as a tap comparator
xmcopyprep copy_op copy_clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as a tap comparator
xmcopypren copy_on copy_clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as a tap comparator
cwcopyop copy_op vss 0.5f $ wire estimate
cwcopyon copy_on vss 0.5f $ wire estimate
xmcopyonloadp vddd copy_on vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holding latch gate load
xmcopyonloadn vss copy_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holding latch gate load
xmcopyoutp1 copy_out_1 copy_op vddd vddd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ light load on the latch node
xmcopyoutn1 copy_out_1 copy_op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the latch node
xmcopyoutp2 copy_out_2 copy_out_1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the detector's start buffer
xmcopyoutn2 copy_out_2 copy_out_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of the detector's start buffer
xmcopyoutp3 start_late copy_out_2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same edge into the launch as before the copy
xmcopyoutn3 start_late copy_out_2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same edge into the launch as before the copy
cwstartlate start_late vss 3f $ wire estimate

* launch
* launch_b takes one more inversion, so its first two inverters are lighter
xmlaunchp1 start_b start_late vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ copy of the clock input inverter
xmlaunchn1 start_b start_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the clock input inverter
xmlaunchp2 launch start_b vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ copy of the clock driver
xmlaunchn2 launch start_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ copy of the clock driver
xmsplitp1 split_1 start_late vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ fast, light load
xmsplitn1 split_1 start_late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast, light load
xmsplitp2 split_2 split_1 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ fast, light load
xmsplitn2 split_2 split_1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast, light load
xmsplitp3 launch_b split_2 vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ copy of the clock driver
xmsplitn3 launch_b split_2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ copy of the clock driver
xmlaunchloadn vss launch vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.9 as=20.9 pd=145 ps=145 $ gate load of the 24 comparator tails
xmlaunchloadp vddd launch vddd vddd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9 $ gate load of the 48 precharge devices
cwlaunch launch vss 30f $ wire estimate, copy of the clock spine
xmlaunchbloadn vss launch_b vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.9 as=20.9 pd=145 ps=145 $ gate load of the 24 comparator tails
xmlaunchbloadp vddd launch_b vddd vddd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9 $ gate load of the 48 precharge devices
cwlaunchb launch_b vss 30f $ wire estimate, copy of the clock spine
xmtiep1 launch_b launch vddd vddd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ cross-coupled pair pulls launch and launch_b together
xmtien1 launch_b launch vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cross-coupled pair
xmtiep2 launch launch_b vddd vddd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ cross-coupled pair
xmtien2 launch launch_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cross-coupled pair

* delay lines in antiphase
xstageafirst launch a0 vddd vss tdc_stage
xstagebfirst launch_b b0 vddd vss tdc_stage
xstagea0 a0 a1 vddd vss tdc_stage
xstagea1 a1 a2 vddd vss tdc_stage
xstagea2 a2 a3 vddd vss tdc_stage
xstagea3 a3 a4 vddd vss tdc_stage
xstagea4 a4 a5 vddd vss tdc_stage
xstagea5 a5 a6 vddd vss tdc_stage
xstagea6 a6 a7 vddd vss tdc_stage
xstagea7 a7 a8 vddd vss tdc_stage
xstagea8 a8 a9 vddd vss tdc_stage
xstagea9 a9 a10 vddd vss tdc_stage
xstagea10 a10 a11 vddd vss tdc_stage
xstagea11 a11 a12 vddd vss tdc_stage
xstagea12 a12 a13 vddd vss tdc_stage
xstagea13 a13 a14 vddd vss tdc_stage
xstagea14 a14 a15 vddd vss tdc_stage
xstagea15 a15 a16 vddd vss tdc_stage
xstagea16 a16 a17 vddd vss tdc_stage
xstagea17 a17 a18 vddd vss tdc_stage
xstagea18 a18 a19 vddd vss tdc_stage
xstagea19 a19 a20 vddd vss tdc_stage
xstagea20 a20 a21 vddd vss tdc_stage
xstagea21 a21 a22 vddd vss tdc_stage
xstagea22 a22 a23 vddd vss tdc_stage
xstagea23 a23 a24 vddd vss tdc_stage
xstageb0 b0 b1 vddd vss tdc_stage
xstageb1 b1 b2 vddd vss tdc_stage
xstageb2 b2 b3 vddd vss tdc_stage
xstageb3 b3 b4 vddd vss tdc_stage
xstageb4 b4 b5 vddd vss tdc_stage
xstageb5 b5 b6 vddd vss tdc_stage
xstageb6 b6 b7 vddd vss tdc_stage
xstageb7 b7 b8 vddd vss tdc_stage
xstageb8 b8 b9 vddd vss tdc_stage
xstageb9 b9 b10 vddd vss tdc_stage
xstageb10 b10 b11 vddd vss tdc_stage
xstageb11 b11 b12 vddd vss tdc_stage
xstageb12 b12 b13 vddd vss tdc_stage
xstageb13 b13 b14 vddd vss tdc_stage
xstageb14 b14 b15 vddd vss tdc_stage
xstageb15 b15 b16 vddd vss tdc_stage
xstageb16 b16 b17 vddd vss tdc_stage
xstageb17 b17 b18 vddd vss tdc_stage
xstageb18 b18 b19 vddd vss tdc_stage
xstageb19 b19 b20 vddd vss tdc_stage
xstageb20 b20 b21 vddd vss tdc_stage
xstageb21 b21 b22 vddd vss tdc_stage
xstageb22 b22 b23 vddd vss tdc_stage
xstageb23 b23 b24 vddd vss tdc_stage

* sampling skew
* the stages balance the copy's fixed delay, and the weaker last one places the first
* code edge
xskew0 stop skew_1 vddd vss tdc_stage
xskew1 skew_1 skew_2 vddd vss tdc_stage
xskew2 skew_2 skew_3 vddd vss tdc_stage
xskew3 skew_3 skew_4 vddd vss tdc_stage
xskew4 skew_4 skew_5 vddd vss tdc_stage
xskew5 skew_5 skew_6 vddd vss tdc_stage
xskew6 skew_6 skew_7 vddd vss tdc_stage
xskew7 skew_7 skew_8 vddd vss tdc_stage
xskew8 skew_8 skew_9 vddd vss tdc_stage
xskew9 skew_9 skew_10 vddd vss tdc_stage
xskew10 skew_10 skew_11 vddd vss tdc_stage
xmskewp stop_late skew_11 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weaker than a line stage, trims the skew
xmskewn stop_late skew_11 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ weaker than a line stage, trims the skew
cwskew stop_late vss 1f $ wire estimate

* sampling clock
xmclkp1 stop_b stop_late vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ input inverter
xmclkn1 stop_b stop_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input inverter
xmclkp2 clk stop_b vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ drives 24 comparators
xmclkn2 clk stop_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ drives 24 comparators
cwclk clk vss 30f $ wire estimate, clock spine along the line

* tap comparators
* odd taps of line a rise as the edge passes, even taps fall
xsense0 b0 a0 clk q0 vddd vss tdc_sense
xsense1 a1 b1 clk q1 vddd vss tdc_sense
xsense2 b2 a2 clk q2 vddd vss tdc_sense
xsense3 a3 b3 clk q3 vddd vss tdc_sense
xsense4 b4 a4 clk q4 vddd vss tdc_sense
xsense5 a5 b5 clk q5 vddd vss tdc_sense
xsense6 b6 a6 clk q6 vddd vss tdc_sense
xsense7 a7 b7 clk q7 vddd vss tdc_sense
xsense8 b8 a8 clk q8 vddd vss tdc_sense
xsense9 a9 b9 clk q9 vddd vss tdc_sense
xsense10 b10 a10 clk q10 vddd vss tdc_sense
xsense11 a11 b11 clk q11 vddd vss tdc_sense
xsense12 b12 a12 clk q12 vddd vss tdc_sense
xsense13 a13 b13 clk q13 vddd vss tdc_sense
xsense14 b14 a14 clk q14 vddd vss tdc_sense
xsense15 a15 b15 clk q15 vddd vss tdc_sense
xsense16 b16 a16 clk q16 vddd vss tdc_sense
xsense17 a17 b17 clk q17 vddd vss tdc_sense
xsense18 b18 a18 clk q18 vddd vss tdc_sense
xsense19 a19 b19 clk q19 vddd vss tdc_sense
xsense20 b20 a20 clk q20 vddd vss tdc_sense
xsense21 a21 b21 clk q21 vddd vss tdc_sense
xsense22 b22 a22 clk q22 vddd vss tdc_sense
xsense23 a23 b23 clk q23 vddd vss tdc_sense

* sign sample
* stop clocks the flop directly, so that it takes sign well before the reset clears the arbiter
xmsignp sign_b sign vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input inverter
xmsignn sign_b sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input inverter
xmsignclockp1 sign_clock_b stop vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on stop
xmsignclockn1 sign_clock_b stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on stop
xmsignclockp2 sign_clock sign_clock_b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the flop clock
xmsignclockn2 sign_clock sign_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the flop clock
cwsignclock sign_clock vss 1f $ wire estimate
xsignflop sign_clock sign_b vss vss vddd vddd sign_held_b sky130_fd_sc_hd__dfxtp_1
xmsignoutp sign_out sign_held_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output drive to the logic
xmsignoutn sign_out sign_held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output drive to the logic
cwsignout sign_out vss 1f $ wire estimate
.ends tdc
