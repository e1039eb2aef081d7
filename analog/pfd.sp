.subckt pfd ref div start stop sign vddd vss

* detector flops
xrefflop ref vddd reset_b vss vss vddd vddd up sky130_fd_sc_hd__dfrtp_1
xdivflop div vddd reset_b vss vss vddd vddd down sky130_fd_sc_hd__dfrtp_1

* output sharpening
* the start-to-stop interval widens by a share of the input edge time when up
* and down rise together, so the flop outputs are tapered up to fast edges first
xupp1 up_1 up vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the flop output
xupn1 up_1 up vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ light load on the flop output
xupp2 up_2 up_1 vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ taper
xupn2 up_2 up_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper
xupp3 up_b up_2 vddd vddd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ taper
xupn3 up_b up_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall into the start and stop gates

xdownp1 down_1 down vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as up
xdownn1 down_1 down vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as up
xdownp2 down_2 down_1 vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ same as up
xdownn2 down_2 down_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as up
xdownp3 down_b down_2 vddd vddd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ same as up
xdownn3 down_b down_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as up

* start, nand of the inverted outputs
xstartpa start_1 up_b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ either input falling starts the line
xstartpb start_1 down_b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as a
xstartna start_1 up_b startx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears start on reset, not timed
xstartnb startx down_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears start on reset, not timed

* stop, nor of the inverted outputs
* the series pull-up is split into two branches of opposite order so that
* neither input is favoured
xstoppa1 stop_1 up_b stopx1 vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, stop edge near start's
xstoppb1 stopx1 down_b vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair
xstoppb2 stop_1 down_b stopx2 vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror branch
xstoppa2 stopx2 up_b vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror branch
xstopna stop_1 up_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears stop on reset, not timed
xstopnb stop_1 down_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears stop on reset, not timed

* output buffers
* the gates see one small inverter each, which keeps their edges and the
* near-coincidence bend short
xstartbufp1 start_2 start_1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the gate
xstartbufn1 start_2 start_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the gate
xstartbufp2 start start_2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ drives the tdc input
xstartbufn2 start start_2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the tdc input
xstopbufp1 stop_2 stop_1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the gate
xstopbufn1 stop_2 stop_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the gate
xstopbufp2 stop stop_2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ drives the tdc input
xstopbufn2 stop stop_2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the tdc input

* reset path
* the delay keeps both flops set long enough to clear the dead zone and holds
* the arbiter until the tdc has sampled sign
xdelay stop vss vss vddd vddd stop_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
xreset stop_delayed vss vss vddd vddd reset_b sky130_fd_sc_hd__inv_1

* sign arbiter
* cross-coupled nands grant the earlier of up and down whatever the gap, so sign
* stays right below any flop's setup time
xrefwins up div_wins_b vss vss vddd vddd ref_wins_b sky130_fd_sc_hd__nand2_1
xdivwins down ref_wins_b vss vss vddd vddd div_wins_b sky130_fd_sc_hd__nand2_1
xsign ref_wins_b vss vss vddd vddd sign sky130_fd_sc_hd__inv_1
xsigndummy div_wins_b vss vss vddd vddd sign_dummy sky130_fd_sc_hd__inv_1

cwup up vss 2f $ wire estimate
cwdown down vss 2f $ wire estimate
cwupb up_b vss 2f $ wire estimate
cwdownb down_b vss 2f $ wire estimate
cwresetb reset_b vss 2f $ wire estimate
cwstart1 start_1 vss 1f $ wire estimate
cwstop1 stop_1 vss 1f $ wire estimate
cwstart start vss 3f $ wire estimate
cwstop stop vss 3f $ wire estimate
cwsign sign vss 3f $ wire estimate
.ends pfd
