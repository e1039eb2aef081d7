.subckt div_buffer inp inn out bias vdda vss

* inputs swapped because the driver has two inversions
xamplifier inn inp stage bias vdda vss buffer_amplifier
xn1 drive1 stage vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the amplifier
xp1 drive1 stage vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ threshold at the middle of the amplifier swing
xn2 out drive1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ff load
xp2 out drive1 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched rise and fall
cwstage stage vss 2f $ estimate
cwdrive1 drive1 vss 2f $ estimate
.ends

* the dummy keeps the amplifier and its first load, so its inputs match div_buffer
.subckt div_buffer_dummy inp inn bias vdda vss
xamplifier inn inp stage bias vdda vss buffer_amplifier
xn1 drive1 stage vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in div_buffer
xp1 drive1 stage vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as in div_buffer
cwstage stage vss 2f $ estimate
cwdrive1 drive1 vss 2f $ estimate
.ends
