good run: an rc step that settles well inside its stop time
v1 in 0 pwl(0 0 0.1n 1)
r1 in out 1k
c1 out 0 0.1p

.control
set num_threads=1
set filetype=binary
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p 2n
wrdata {output} v(out)
write rc_step.raw v(out) v(in)
quit 0
.endc
.end
