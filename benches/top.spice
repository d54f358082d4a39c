gadrect_vco whole circuit from a supply step
.include cells/gadrect_vco.spice
.include benches/mixer_lo_load.spice

* supply step, bench current drawn from vdd
vsupply supply 0 pwl(0 0 1n {vdd})
rsupply supply vdd 0.2
ibias vdd ibias pwl(0 0 1n 500u)

* mid code 100, vtune 0.8 v
vbit2 bit2 0 pwl(0 0 1n {vdd})
rbit2 bit2 b2 1k
rbit1 0 b1 1k
rbit0 0 b0 1k
vtune tune 0 0.8
rtune tune vtune 1k

xdut vdd 0 ibias vtune b2 b1 b0 lop lon vlob gadrect_vco
vmixer mixer 0 {vdd}
xmixer lop lon vlob mixer 0 mixer_lo_load

* start for the varactor model's first newton step on the extracted core
.nodeset v(xdut.xcore.gp)=1 v(xdut.xcore.gn)=1 v(xdut.vref)=1

* start-up noise
* white current of the tank loss (4kT/88 ohm a side at 300 k) sampled every 25 ps,
* so sigma = sqrt(4kT/R / (2 ts)); seeded by the run's own seed
inoisep xdut.tp 0 dc 0 trrandom(2 25p 0 1.94u 0)
inoisen xdut.tn 0 dc 0 trrandom(2 25p 0 1.94u 0)

* waveforms for the post script, every mos terminal included
.save v(xdut.tp) v(xdut.tn) v(lop) v(lon) i(vsupply) v(vdd) v(b0) v(b1) v(b2)
.save v(xdut.nbias) v(xdut.vref) v(xdut.xcore.tail) v(vlob)
.save v(xdut.xcore.d0p) v(xdut.xcore.d0n) v(xdut.xcore.d1p) v(xdut.xcore.d1n)
.save v(xdut.xcore.d2p) v(xdut.xcore.d2n) v(xdut.xcore.h0) v(xdut.xcore.h1) v(xdut.xcore.h2)
.save v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2)
.save v(xdut.xbuffer.dp) v(xdut.xbuffer.dn) v(xdut.xbuffer.gp) v(xdut.xbuffer.gn)
.save v(xdut.xbuffer.pg) v(xdut.xbuffer.rs) v(xdut.xbuffer.tail) v(xdut.xbuffer.vb)
.save v(xdut.xcore.gp) v(xdut.xcore.gn)

* filtered bias nodes and the fast start
.save v(xdut.xcore.tail_gate) v(xdut.xcore.var_bias)
.save v(xdut.xcore.start) v(xdut.xcore.start_b) v(xdut.xcore.early) v(xdut.xcore.early_b) v(xdut.xcore.timer) v(xdut.xcore.detect)
.save v(xdut.xcore.divide) v(xdut.xcore.mirror)

* pair terminals on the branches of the extracted core's drawn tree; the schematic
* has no such nodes, and ngspice skips them there
.save v(xdut.xcore.tp_nmos) v(xdut.xcore.tn_nmos) v(xdut.xcore.tp_ngate) v(xdut.xcore.tn_ngate)
.save v(xdut.xcore.tp_pmos) v(xdut.xcore.tn_pmos) v(xdut.xcore.tp_pgate) v(xdut.xcore.tn_pgate)

* pair parameters for the triode share; the merged extraction names its devices
* after the schematic, so these paths hold on both views
.save @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth]

.control
set num_threads=1
* 1280 cycles of 625 ps, maxstep t/100; the fast start releases at 450 to 650 ns
tran 10p 800n 0 6.25p
set filetype=binary
write top.raw
rusage time
.endc
.end
