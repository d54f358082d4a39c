deliberately bad run: a loop with no dc solution at all
v1 in 0 1
b1 out 0 v = v(in) > 0.5 ? (v(out) > 0.5 ? 0 : 1) : 0
r1 out 0 1k
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p 1n
wrdata {output} v(out)
quit 0
.endc
.end
