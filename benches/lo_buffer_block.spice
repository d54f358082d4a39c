lo_buffer driving the mixer lo port from a weak 1.6 ghz tank

.include cells/lo_buffer.spice
.include benches/mixer_lo_load.spice
.options reltol=1e-4

* supply and bias
vdd VDD 0 {vdd}
vbuffer VDD VDDB 0
iref VDD NBIAS 500u
xref NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=20.3 as=20.3 pd=143.8 ps=143.8

* tank stand-in, 0.35 v peak a side behind 90 ohm
vtankp TANKP 0 sin(0.8 0.35 1.6g 0 0 0)
vtankn TANKN 0 sin(0.8 0.35 1.6g 0 0 180)
rtankp TANKP INP 90
rtankn TANKN INN 90

xdut INP INN LOP LON VLOB NBIAS VDDB 0 lo_buffer
xmixer LOP LON VLOB VDD 0 mixer_lo_load

.control
set num_threads=1

* timing in lo cycles
let f_lo = 1.6e9
let period = 1/f_lo
let cycles = 80
let step = period/100
let t_stop = cycles*period
let t_save = (cycles-20)*period
let t_meas = (cycles-10)*period

* three runs: every probe at +15 mv, then the lop pair and the lon pair at -15 mv
* the post script reads the switch resistances from the three files
set wr_singlescale
set wr_vecnames
set numdgt=15
set switch_vectors = ( v(lop) v(lon) v(xmixer.rfp) v(xmixer.rfn) v(xmixer.d1) i(v.xmixer.vprobe1) i(v.xmixer.vsense1) v(xmixer.d2) i(v.xmixer.vprobe2) i(v.xmixer.vsense2) v(xmixer.d3) i(v.xmixer.vprobe3) i(v.xmixer.vsense3) v(xmixer.d4) i(v.xmixer.vprobe4) i(v.xmixer.vsense4) )
tran $&step $&t_stop $&t_save $&step
wrdata lo_switch_base.txt $switch_vectors
linearize v(lop) v(lon) v(inp) v(tankp) i(vbuffer) v(vddb) v(nbias) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(xdut.pg) v(xdut.vb) v(xdut.rs)
set base = $curplot

alter @v.xmixer.vprobe1[dc] = -0.015
alter @v.xmixer.vprobe4[dc] = -0.015
tran $&step $&t_stop $&t_save $&step
wrdata lo_switch_lop.txt $switch_vectors

alter @v.xmixer.vprobe1[dc] = 0.015
alter @v.xmixer.vprobe4[dc] = 0.015
alter @v.xmixer.vprobe2[dc] = -0.015
alter @v.xmixer.vprobe3[dc] = -0.015
tran $&step $&t_stop $&t_save $&step
wrdata lo_switch_lon.txt $switch_vectors
setplot $base

* measurement windows
let half = step/2
let last = (time ge t_meas-half) * (time lt t_stop-half)
let prior = (time lt t_meas-half)

* lo swing and its drift
let lo = v(lop) - v(lon)
let pp_last = vecmax(lo*last - 10*(1-last)) + vecmax(-lo*last - 10*(1-last))
let pp_prior = vecmax(lo*prior - 10*(1-prior)) + vecmax(-lo*prior - 10*(1-prior))
let lo_vppd_mv = 1e3*pp_last
let lo_drift_pct = 100*abs(pp_last - pp_prior)/pp_last

* buffer supply current over whole cycles
let idd_buffer_ma = 1e3*mean(i(vbuffer)*last)/mean(last)

* input capacitance at the fundamental, inp side
let c_lo = cos(2*pi*f_lo*time)
let s_lo = sin(2*pi*f_lo*time)
let i_in = (v(tankp) - v(inp))/90
let vr = mean(v(inp)*c_lo*last)
let vi = -mean(v(inp)*s_lo*last)
let ir = mean(i_in*c_lo*last)
let ii = -mean(i_in*s_lo*last)
let cin_ff = 1e15*(ii*vr - ir*vi)/(vr*vr + vi*vi)/(2*pi*f_lo)

* largest terminal pair of the buffer's devices
let buffer_vmax_v = 0
foreach pair xdut.dp-xdut.gp xdut.dp-xdut.tail xdut.dp xdut.gp-xdut.tail xdut.gp xdut.tail xdut.dn-xdut.gn xdut.dn-xdut.tail xdut.dn xdut.gn-xdut.tail xdut.gn xdut.tail-nbias nbias xdut.dp-nbias xdut.dn-nbias xdut.pg-nbias xdut.pg vddb-xdut.pg vddb-xdut.vb xdut.vb-xdut.pg xdut.vb-xdut.rs xdut.vb xdut.rs
  let swing = vecmax(abs($pair)*last)
  if swing gt buffer_vmax_v
    let buffer_vmax_v = swing
  end
end

if lo_drift_pct gt 2
  echo "error: lo swing moved by $&lo_drift_pct % over the last 20 cycles"
  quit 1
end
echo "lo_vppd_mv = $&lo_vppd_mv"
echo "lo_drift_pct = $&lo_drift_pct"
echo "idd_buffer_ma = $&idd_buffer_ma"
echo "cin_ff = $&cin_ff"
echo "buffer_vmax_v = $&buffer_vmax_v"
quit 0
.endc
.end
