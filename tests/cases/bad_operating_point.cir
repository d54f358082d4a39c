deliberately bad run: iteration limits cut so that gmin and source stepping fail and the dc point falls back to a transient one
v1 in 0 50
r1 in a 1k
b1 a 0 i = 1e-15*(exp(v(a)/0.0258)-1)
c1 a 0 1p
.options itl1=1 gminsteps=2 srcsteps=2 itl6=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p 1n
wrdata {output} v(a)
quit 0
.endc
.end
