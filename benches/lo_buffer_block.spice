lo_buffer driving the mixer lo port from a weak 1.6 ghz tank

.include cells/lo_buffer.spice
.include benches/mixer_lo_load.spice
.options reltol=1e-4

* supply and bias
vdd VDD 0 {vdd}
vbuffer VDD VDDB 0
iref VDD NBIAS 500u
xref NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vref REFSRC 0 1.0
rref REFSRC VREF 10k

* tank stand-in, 0.35 v peak a side behind 90 ohm
vtankp TANKP 0 sin(0.8 0.35 1.6g 0 0 0)
vtankn TANKN 0 sin(0.8 0.35 1.6g 0 0 180)
rtankp TANKP INP 90
rtankn TANKN INN 90

xdut INP INN LOP LON VLOB NBIAS VREF VDDB 0 lo_buffer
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
tran $&step $&t_stop $&t_save $&step
linearize v(lop) v(lon) v(inp) v(tankp) i(vbuffer) v(vddb) v(nbias) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(xdut.pg) v(xdut.vb) v(xdut.rs) i(v.xmixer.vprobe1) i(v.xmixer.vsense1) i(v.xmixer.vprobe2) i(v.xmixer.vsense2) i(v.xmixer.vprobe3) i(v.xmixer.vsense3) i(v.xmixer.vprobe4) i(v.xmixer.vsense4) v(xmixer.d1) v(xmixer.d2) v(xmixer.d3) v(xmixer.d4) v(xmixer.rfp) v(xmixer.rfn)
set base = $curplot

alter @v.xmixer.vprobe1[dc] = -0.015
alter @v.xmixer.vprobe4[dc] = -0.015
tran $&step $&t_stop $&t_save $&step
linearize i(v.xmixer.vprobe1) i(v.xmixer.vsense1) i(v.xmixer.vprobe4) i(v.xmixer.vsense4) v(xmixer.d1) v(xmixer.d4) v(xmixer.rfp) v(xmixer.rfn)
let vds1 = v(xmixer.d1) - v(xmixer.rfp)
let vds4 = v(xmixer.d4) - v(xmixer.rfn)
let id1 = (i(v.xmixer.vprobe1) - i(v.xmixer.vsense1))/2
let id4 = (i(v.xmixer.vprobe4) - i(v.xmixer.vsense4))/2
set lop_minus = $curplot

alter @v.xmixer.vprobe1[dc] = 0.015
alter @v.xmixer.vprobe4[dc] = 0.015
alter @v.xmixer.vprobe2[dc] = -0.015
alter @v.xmixer.vprobe3[dc] = -0.015
tran $&step $&t_stop $&t_save $&step
linearize i(v.xmixer.vprobe2) i(v.xmixer.vsense2) i(v.xmixer.vprobe3) i(v.xmixer.vsense3) v(xmixer.d2) v(xmixer.d3) v(xmixer.rfp) v(xmixer.rfn)
let vds2 = v(xmixer.d2) - v(xmixer.rfp)
let vds3 = v(xmixer.d3) - v(xmixer.rfn)
let id2 = (i(v.xmixer.vprobe2) - i(v.xmixer.vsense2))/2
let id3 = (i(v.xmixer.vprobe3) - i(v.xmixer.vsense3))/2
set lon_minus = $curplot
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

* switch resistance at each gate peak and trough
* Each switch is sampled at its own gate's extremes, where the gate does not move. A
* residue of about 1 nA of either sign is left in the difference, so an off figure above
* about 10 Mohm gives only its order of magnitude.
let gate1 = v(lop)
let gate2 = v(lon)
let gate3 = v(lon)
let gate4 = v(lop)
let dvds1 = v(xmixer.d1) - v(xmixer.rfp) - {$lop_minus}.vds1
let dvds2 = v(xmixer.d2) - v(xmixer.rfp) - {$lon_minus}.vds2
let dvds3 = v(xmixer.d3) - v(xmixer.rfn) - {$lon_minus}.vds3
let dvds4 = v(xmixer.d4) - v(xmixer.rfn) - {$lop_minus}.vds4
let did1 = (i(v.xmixer.vprobe1) - i(v.xmixer.vsense1))/2 - {$lop_minus}.id1
let did2 = (i(v.xmixer.vprobe2) - i(v.xmixer.vsense2))/2 - {$lon_minus}.id2
let did3 = (i(v.xmixer.vprobe3) - i(v.xmixer.vsense3))/2 - {$lon_minus}.id3
let did4 = (i(v.xmixer.vprobe4) - i(v.xmixer.vsense4))/2 - {$lop_minus}.id4
let lo_on_ohm = 0
let lo_off_ohm = 1e12
foreach k 1 2 3 4
  let gate = gate$k
  let dvds = dvds$k
  let did = did$k
  let cycle = 0
  while cycle lt 10
    let t_start = t_meas + cycle*period - half
    let span = (time ge t_start) * (time lt t_start+period)
    let top = vecmax(gate*span - 10*(1-span))
    let bottom = -vecmax(-gate*span - 10*(1-span))
    let at_top = (gate eq top) * span
    let at_bottom = (gate eq bottom) * span
    let r_on = mean(dvds*at_top)/mean(did*at_top)
    let r_off = abs(mean(dvds*at_bottom)/mean(did*at_bottom))
    if r_on lt 0
      let r_on = 1e12
    end
    if r_on gt lo_on_ohm
      let lo_on_ohm = r_on
    end
    if r_off lt lo_off_ohm
      let lo_off_ohm = r_off
    end
    let cycle = cycle + 1
  end
end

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
echo "lo_on_ohm = $&lo_on_ohm"
echo "lo_off_ohm = $&lo_off_ohm"
echo "buffer_vmax_v = $&buffer_vmax_v"
quit 0
.endc
.end
