deliberately bad run: a loop with no solution once its input rises, so the time step collapses
v1 in 0 pwl(0 0 1n 1)
b1 out 0 v = v(in) > 0.5 ? (v(out) > 0.5 ? 0 : 1) : 0
r1 out 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p 2n
wrdata {output} v(out)
quit 0
.endc
.end
