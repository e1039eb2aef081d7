.subckt phase_buffer inp inn out bias vdda vss
xamplifier inp inn stage bias vdda vss buffer_amplifier

* output driver
xn1 drive1 stage vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the amplifier
xp1 drive1 stage vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ threshold at the middle of the amplifier swing
xn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout near three
xp2 drive2 drive1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout near three
xn3 out drive2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 250 ff load
xp3 out drive2 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ equal rise and fall
cwstage stage vss 2f $ estimate
cwdrive1 drive1 vss 2f $ estimate
cwdrive2 drive2 vss 3f $ estimate
.ends
