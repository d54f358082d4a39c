gadrect_vco small-signal loop gain at the dc operating point
.include cells/gadrect_vco.spice
.include benches/mixer_lo_load.spice

* supply, bench current drawn from vdd
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
ibias vdd ibias 500u
vtop vdd vddtop 0

* mid code 100, vtune 0.8 v
vbit2 bit2 0 {vdd}
rbit2 bit2 b2 1k
rbit1 0 b1 1k
rbit0 0 b0 1k
vtune tune 0 0.8
rtune tune vtune 1k

xdut vddtop 0 ibias vtune b2 b1 b0 lop lon vlob gadrect_vco

* start for the varactor model's first newton step on the extracted core
.nodeset v(xdut.xcore.gp)=1 v(xdut.xcore.gn)=1 v(xdut.vref)=1
.nodeset v(xcorealone.gp)=1 v(xcorealone.gn)=1 v(vrefalone)=1
vmixer mixer 0 {vdd}
xmixer lop lon vlob mixer 0 mixer_lo_load

* buffer replica
* The top cell feeds core and buffer from one pin. A second buffer on the same bias
* and supply draws the buffer's dc current alone, so the core's current is the top
* cell's less the replica's. Its inputs and outputs carry no differential signal.
vreplica vdd vddreplica 0
xreplica 0 0 loreplica lonreplica vlob xdut.nbias vddreplica 0 lo_buffer

* differential drive of the whole circuit
iall xdut.tn xdut.tp dc 0 ac 1

* the core alone
* A second vco_core on its own supply and stimuli gives the core's own admittance at
* TP and TN. Nothing but the core sets the dc level of the tank pins, so 1 H between
* them holds the copy at the same operating point and adds under 1e-9 S at f0.
vsupplyalone supplyalone 0 {vdd}
rsupplyalone supplyalone vddalone 0.2
ibiasalone vddalone ibiasalone 500u
vtopalone vddalone vddcorealone 0
vbit2alone bit2alone 0 {vdd}
rbit2alone bit2alone b2alone 1k
rbit1alone 0 b1alone 1k
rbit0alone 0 b0alone 1k
rtunealone tune vtunealone 1k
xcorealone tpalone tnalone vddcorealone 0 ibiasalone vtunealone b2alone b1alone b0alone nbiasalone vrefalone vco_core
lholdalone tpalone tnalone 1
icorealone tnalone tpalone dc 0 ac 1

.control
set num_threads=1
let vdd_low = @vsupply[dc] - 0.05
echo "vdd_low_v = $&vdd_low"

* corner vdd
op
let core_ma = 1e3*(i(vtop) - i(vreplica))
let core_alone_ma = 1e3*i(vtopalone)
let dc_tp_v = v(xdut.tp)
let dc_tp_alone_v = v(tpalone)
echo "core_ma = $&core_ma"
echo "core_alone_ma = $&core_alone_ma"
echo "dc_tp_v = $&dc_tp_v"
echo "dc_tp_alone_v = $&dc_tp_alone_v"
if abs(core_alone_ma - core_ma) gt 0.01*core_ma
  echo "error: the core alone draws $&core_alone_ma mA against $&core_ma mA in the circuit"
  quit 1
end

* loss is everything the core drives, seen at tp and tn
ac lin 801 1.2g 2.0g
let y_all = 1/(v(xdut.tp) - v(xdut.tn))
let y_core = 1/(v(tpalone) - v(tnalone))
let b_all = imag(y_all)
let g_core = real(y_core)
let g_load = real(y_all) - real(y_core)
meas ac f0 when b_all=0 rise=1
meas ac g_core_f0 find g_core at=f0
meas ac g_load_f0 find g_load at=f0
let f0_mhz = f0/1e6
let gneg_ms = -1e3*g_core_f0
let gload_ms = 1e3*g_load_f0
let loop_gain = -g_core_f0/g_load_f0
echo "f0_mhz = $&f0_mhz"
echo "gneg_ms = $&gneg_ms"
echo "gload_ms = $&gload_ms"
echo "loop_gain = $&loop_gain"

* corner vdd less 50 mv
alter vsupply dc = $&vdd_low
alter vbit2 dc = $&vdd_low
alter vmixer dc = $&vdd_low
alter vsupplyalone dc = $&vdd_low
alter vbit2alone dc = $&vdd_low
op
let core_ma_low = 1e3*(i(vtop) - i(vreplica))
let core_alone_ma_low = 1e3*i(vtopalone)
echo "core_ma_low = $&core_ma_low"
echo "core_alone_ma_low = $&core_alone_ma_low"
if abs(core_alone_ma_low - core_ma_low) gt 0.01*core_ma_low
  echo "error: the core alone draws $&core_alone_ma_low mA against $&core_ma_low mA in the circuit"
  quit 1
end
ac lin 801 1.2g 2.0g
let y_all = 1/(v(xdut.tp) - v(xdut.tn))
let y_core = 1/(v(tpalone) - v(tnalone))
let b_all = imag(y_all)
let g_core = real(y_core)
let g_load = real(y_all) - real(y_core)
meas ac f0_low when b_all=0 rise=1
meas ac g_core_low find g_core at=f0_low
meas ac g_load_low find g_load at=f0_low
let f0_low_mhz = f0_low/1e6
let gneg_low_ms = -1e3*g_core_low
let gload_low_ms = 1e3*g_load_low
let loop_gain_low = -g_core_low/g_load_low
echo "f0_low_mhz = $&f0_low_mhz"
echo "gneg_low_ms = $&gneg_low_ms"
echo "gload_low_ms = $&gload_low_ms"
echo "loop_gain_low = $&loop_gain_low"
rusage time
quit 0
.endc
.end
