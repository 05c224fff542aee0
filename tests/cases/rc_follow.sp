* rc follower for the measurement tests, tau 50 ns
ven en 0 pwl(0 0 0.2u 0 0.201u 1.8)
vin inp 0 pwl(0 1.4 0.05u 1.4 0.06u 0.4 0.5u 0.4 0.51u 1.4 1.5u 1.4 1.51u 0.4)
r1 inp out 5k
c1 out 0 10p
.control
set num_threads=1
tran 2n 2.5u
set wr_singlescale
set wr_vecnames
wrdata rc_follow.txt v(en) v(inp) v(out)
quit
.endc
.end
