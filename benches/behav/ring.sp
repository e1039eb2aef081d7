.subckt ring s1p s1n s2p s2n s3p s3n band0 band1 band2 band3 band4 band5
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 fb0 fb1 fb2 fb3
+ vf0 vf4 vf6 vf10 vf12 vf16 vdda vss

* codes from the control levels
bband band 0 v = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4) + 32*v(band5)) / {vdd}
bfine fine 0 v = (16*(v(ft0) + v(ft1) + v(ft2) + v(ft3) + v(ft4) + v(ft5) + v(ft6) + v(ft7)
+ + v(ft8) + v(ft9) + v(ft10) + v(ft11) + v(ft12) + v(ft13) + v(ft14))
+ + v(fb0) + 2*v(fb1) + 4*v(fb2) + 8*v(fb3)) / {vdd}

* phase integrator, 1 V per radian; it starts at zero, since the operating point would charge it without bound
bfreq freq 0 v = {ring_f800} * pow({ring_band_ratio}, {ring_band800} - v(band)) * (1 + {ring_lsb} * (v(fine) - {ring_fine800}))
bphase 0 theta i = 6.283185307 * v(freq) * 1e-9 * (time > 0)
ctheta theta 0 1n
rtheta theta 0 1e15

* six phases, 60 degrees a stage, behind the ring's output resistance
bs1p o1p 0 v = 1.25 + 0.4 * sin(v(theta))
bs1n o1n 0 v = 1.25 - 0.4 * sin(v(theta))
bs2p o2p 0 v = 1.25 + 0.4 * sin(v(theta) - 1.047197551)
bs2n o2n 0 v = 1.25 - 0.4 * sin(v(theta) - 1.047197551)
bs3p o3p 0 v = 1.25 + 0.4 * sin(v(theta) - 2.094395102)
bs3n o3n 0 v = 1.25 - 0.4 * sin(v(theta) - 2.094395102)
r1p o1p s1p 1k
r1n o1n s1n 1k
r2p o2p s2p 1k
r2n o2n s2n 1k
r3p o3p s3p 1k
r3n o3n s3n 1k
.ends ring
