vco_core alone: small-signal loop gain against its own passive load at the dc point
.include cells/vco_tank.spice
.include cells/ind_q8.spice

* supply and bench current, mid code, vtune 0.8 v
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
ibias vdd ibias 500u
vbit2 bit2 0 {vdd}
rbit2 bit2 b2 1k
rbit1 0 b1 1k
rbit0 0 b0 1k
vtune tune 0 0.8
rtune tune vtune 1k

* the core, 1 H across its pins to hold the dc point (under 1e-9 S at f0)
xdut tp tn vdd 0 ibias vtune b2 b1 b0 nbias vref vco_core
lhold tp tn 1

* start for the varactor model's first newton step on the extracted core
.nodeset v(xdut.gp)=1 v(xdut.gn)=1 v(vref)=1
icore tn tp dc 0 ac 1

* its load apart: leads and tank, as the top cell connects them; the drawn tank
* path is inside the core. 1 G gives the floating tank a dc reference.
rleadp tpload indp sky130_fd_pr__res_generic_m5 w=20 l=300
rleadn tnload indn sky130_fd_pr__res_generic_m5 w=20 l=300
cleadpinp tpload 0 32f
cleadpinn tnload 0 32f
cleadindp indp 0 32f
cleadindn indn 0 32f
xtank indp indn vco_tank
rfloat tpload 0 1g
iload tnload tpload dc 0 ac 1

.control
set num_threads=1

* corner vdd less 50 mv
let vdd_low = @vsupply[dc] - 0.05
alter vsupply dc = $&vdd_low
alter vbit2 dc = $&vdd_low
op
let core_ma_low = -1e3*i(vsupply)
let dc_tp_low_v = v(tp)
echo "core_ma_low = $&core_ma_low"
echo "dc_tp_low_v = $&dc_tp_low_v"

ac lin 801 1.2g 2.0g
let y_core = 1/(v(tp) - v(tn))
let y_load = 1/(v(tpload) - v(tnload))
let b_all = imag(y_core + y_load)
let g_core = real(y_core)
let g_load = real(y_load)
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
