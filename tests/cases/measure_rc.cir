measure reader check
v1 in 0 pulse(0 1.8 0 100p 100p 4.9n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 100n
wrdata measure_rc.data v(in) v(out)
.endc
.end
