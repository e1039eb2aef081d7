.subckt divider_dff3 a b c clk q vddd vss
* input stage, transparent while clock is low
xpulla x a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in parallel, the pull-up is the clock pass
xpullb x b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in parallel, the pull-up is the clock pass
xpullc x c vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in parallel, the pull-up is the clock pass
xpass a1 clk x vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series clock pass, wider than the pull-ups it follows
xdowna a1 a s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, wider than the single-input stage
xdownb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, wider than the single-input stage
xdownc s2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, wider than the single-input stage

* precharge and evaluate
xprecharge b1 clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ has the whole low phase to precharge
xevaluate b1 a1 e1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast fall of b1 keeps the dip on a held high output small
xevaluateclock e1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the evaluate device

* output stage
xoutup q b1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 80 ps rise into its fanout at tt
xoutdown q b1 o1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ next to q, so its precharged source limits the dip
xoutclock o1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the stacked device
.ends divider_dff3

.subckt divider_dff2 a b clk q vddd vss
* input stage, transparent while clock is low
xpulla x a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in parallel
xpullb x b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in parallel
xpass a1 clk x vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series clock pass, wider than the pull-ups it follows
xdowna a1 a s1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, lighter than the three-input stack
xdownb s1 b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, lighter than the three-input stack

* precharge and evaluate
xprecharge b1 clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ has the whole low phase to precharge
xevaluate b1 a1 e1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast fall of b1 keeps the dip on a held high output small
xevaluateclock e1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the evaluate device

* output stage
xoutup q b1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 80 ps rise into its fanout at tt
xoutdown q b1 o1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ next to q, so its precharged source limits the dip
xoutclock o1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the stacked device
.ends divider_dff2

.subckt divider_dff1 a clk q vddd vss
* input stage, transparent while clock is low
xpulla x a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ synchroniser input, has a whole low phase
xpass a1 clk x vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series clock pass, wider than the pull-ups it follows
xdowna a1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ synchroniser input, has a whole low phase

* precharge and evaluate
xprecharge b1 clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ has the whole low phase to precharge
xevaluate b1 a1 e1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast fall of b1 keeps the dip on a held high output small
xevaluateclock e1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the evaluate device

* output stage
xoutup q b1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 80 ps rise into its fanout at tt
xoutdown q b1 o1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ next to q, so its precharged source limits the dip
xoutclock o1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the stacked device
.ends divider_dff1

.subckt divider clk n0 n1 n2 n3 n4 start out vddd vss
* control inputs
xinputinv0n nb0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xinputinv0p nb0 n0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xinputinv1n nb1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xinputinv1p nb1 n1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xinputinv2n nb2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xinputinv2p nb2 n2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xinputinv3n nb3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xinputinv3p nb3 n3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xinputinv4n nb4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xinputinv4p nb4 n4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xratio0n p0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xratio0p p0 nb0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xratio1n p1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xratio1p p1 nb1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xratio2n p2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xratio2p p2 nb2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xratio3n p3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xratio3p p3 nb3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xratio4n p4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xratio4p p4 nb4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet
xstartinvn startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, minimum size
xstartinvp startb start vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet

* restart synchroniser
xsync startb clk restart vddd vss divider_dff1
xrestartinvn restartb restart vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the restart gates of all four cells
xrestartinvp restartb restart vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up twice the nfet

* cell 0, clocked by clk
xstate1_0 q1b_0 q2b_0 restartb clk q1b_0 vddd vss divider_dff3
xstate2_0 q1_0 p0 mod_1 clk q2b_0 vddd vss divider_dff3
xmod_0 mod_1 q1b_0 q2b_0 clk modb_0 vddd vss divider_dff3
xclock1n q1_0 q1b_0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocks the three flip-flops of cell 1
xclock1p q1_0 q1b_0 vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up twice the nfet
xoutn out modb_0 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 40 fF of clock pins and route
xoutp out modb_0 vddd vddd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the nfet, so the rising edge that the detector uses is as fast as the fall

* cell 1, clocked by cell 0
xstate1_1 q1b_1 q2b_1 q1_0 q1b_1 vddd vss divider_dff2
xstate2_1 q1_1 p1 mod_2 q1_0 q2b_1 vddd vss divider_dff3
xmod_1 mod_2 q1b_1 q2b_1 q1_0 modb_1 vddd vss divider_dff3
xclock2n q1_1 q1b_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks cell 2
xclock2p q1_1 q1b_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up twice the nfet
xmod1n mod_1 modb_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mod input of cell 0, needed within one clk period
xmod1p mod_1 modb_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up twice the nfet

* cell 2, clocked by cell 1
xstate1_2 q1b_2 q2b_2 q1_1 q1b_2 vddd vss divider_dff2
xstate2_2 q1_2 p2 mod_3 q1_1 q2b_2 vddd vss divider_dff3
xmod_2 mod_3 q1b_2 q2b_2 q1_1 modb_2 vddd vss divider_dff3
xclock3n q1_2 q1b_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks cell 3
xclock3p q1_2 q1b_2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up twice the nfet
xmod2n mod_2 modb_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mod input of cell 1
xmod2p mod_2 modb_2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up twice the nfet

* cell 3, clocked by cell 2
xstate1_3 q1b_3 q2b_3 q1_2 q1b_3 vddd vss divider_dff2
xstate2_3 q1_3 p3 q1_2 q2b_3 vddd vss divider_dff2
xclock4n q1_3 q1b_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feeds the range extension and the swallow input
xclock4p q1_3 q1b_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up twice the nfet

* range extension, cell 3 is bypassed when n4 is low
xextendp1 mod_3 q1b_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up, as the inverters
xextendp2 mod_3 p4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up, as the inverters
xextendn1 mod_3 q1b_3 e3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xextendn2 e3 p4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series

* restart state
* while restart is high the clocks of cells 1 to 3 stop low, so these devices hold the floating
* outputs of their flip-flops. cell 2 restarts inside its swallow when n2 is set, so that the first
* divided edge comes N clk edges after start falls for every N.
xhold_q1b_1 q1b_1 restartb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_q2b_1 q2b_1 restartb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_modb_1 modb_1 restartb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_q1b_2 q1b_2 restartb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_modb_2 modb_2 restartb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_q1b_3 q1b_3 restartb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_q2b_3 q2b_3 restartb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_q2b_2p1 h1 restartb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_q2b_2p2 q2b_2 p2 h1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_q2b_2n1 q2b_2 p2 h2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop
xhold_q2b_2n2 h2 restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped node, no contention once clocks stop

* wire estimates
cwclk clk vss 4f $ estimate: clock spine over the four cell-0 flip-flops
cwq1_0 q1_0 vss 3f $ estimate: cell 1 clock
cwmod_1 mod_1 vss 2f $ estimate: mod return to cell 0
cwrestartb restartb vss 6f $ estimate: restart line along all four cells
cwout out vss 2f $ estimate: driver to the block edge
.ends divider
