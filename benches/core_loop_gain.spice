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

* the tank alone, held at dc by 1 gohm a side
xtankalone tankp tankn vco_tank
itank tankn tankp dc 0 ac 1
rtankp tankp 0 1g
rtankn tankn 0 1g

.control
set num_threads=1
let vdd_low = @vsupply[dc] - 0.05
echo "vdd_low_v = $&vdd_low"

* corner vdd
op
let core_ma = 1e3*(i(vtop) - i(vreplica))
echo "core_ma = $&core_ma"
ac lin 801 1.2g 2.0g
let y_all = 1/(v(xdut.tp) - v(xdut.tn))
let y_tank = 1/(v(tankp) - v(tankn))
let b_all = imag(y_all)
let g_core = real(y_all) - real(y_tank)
let g_tank = real(y_tank)
meas ac f0 when b_all=0 rise=1
meas ac g_core_f0 find g_core at=f0
meas ac g_tank_f0 find g_tank at=f0
let f0_mhz = f0/1e6
let gneg_ms = -1e3*g_core_f0
let gtank_ms = 1e3*g_tank_f0
let loop_gain = -g_core_f0/g_tank_f0
echo "f0_mhz = $&f0_mhz"
echo "gneg_ms = $&gneg_ms"
echo "gtank_ms = $&gtank_ms"
echo "loop_gain = $&loop_gain"

* corner vdd less 50 mv
alter vsupply dc = $&vdd_low
alter vbit2 dc = $&vdd_low
alter vmixer dc = $&vdd_low
op
let core_ma_low = 1e3*(i(vtop) - i(vreplica))
echo "core_ma_low = $&core_ma_low"
ac lin 801 1.2g 2.0g
let y_all = 1/(v(xdut.tp) - v(xdut.tn))
let y_tank = 1/(v(tankp) - v(tankn))
let b_all = imag(y_all)
let g_core = real(y_all) - real(y_tank)
let g_tank = real(y_tank)
meas ac f0_low when b_all=0 rise=1
meas ac g_core_low find g_core at=f0_low
meas ac g_tank_low find g_tank at=f0_low
let f0_low_mhz = f0_low/1e6
let gneg_low_ms = -1e3*g_core_low
let gtank_low_ms = 1e3*g_tank_low
let loop_gain_low = -g_core_low/g_tank_low
echo "f0_low_mhz = $&f0_low_mhz"
echo "gneg_low_ms = $&gneg_low_ms"
echo "gtank_low_ms = $&gtank_low_ms"
echo "loop_gain_low = $&loop_gain_low"
rusage time
quit 0
.endc
.end
