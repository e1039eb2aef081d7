.subckt var_bias vf0 vf1 vf2 vf4 vf8 vf16 vdda vss

* ladder ends, about 0.5 ma from vdda
xrtop vdda vf16 vss sky130_fd_pr__res_high_po w=1.41 l=7.86 $ places vf16 about 1.03 v below vdda
xrbot vf0 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.47 $ places vf0 near 0.53 v

* sixteen equal units between vf0 and vf16
xru0 vf0 vf1 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13 $ 30 ohm unit, thirteen strips in parallel
xru1 vf1 vf2 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru2 vf2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru3 n3 vf4 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru4 vf4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru5 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru6 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru7 n7 vf8 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru8 vf8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru9 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru10 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru11 n11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru12 n12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru13 n13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru14 n14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13
xru15 n15 vf16 vss sky130_fd_pr__res_high_po w=1.41 l=0.505 m=13

* tap decoupling
xcdvf0 vf0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pf; small, since the taps move together and all six against the end resistors set the recovery
xcdvf1 vf1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdvf2 vf2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdvf4 vf4 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdvf8 vf8 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcdvf16 vf16 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire estimates
cwvf0 vf0 vss 15f
cwvf1 vf1 vss 15f
cwvf2 vf2 vss 15f
cwvf4 vf4 vss 15f
cwvf8 vf8 vss 15f
cwvf16 vf16 vss 15f
.ends var_bias
