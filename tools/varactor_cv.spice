varactor capacitance at its bias in the core
* gate at vref through its resistor, well at vtune, mid code

xvarp gate well 0 sky130_fd_pr__cap_var_lvt w=10 l=1 vm=16
vgate gate 0 dc {vgate} ac 1
vwell well 0 dc 0.8

.param vgate=1.026

.control
set num_threads=1
ac lin 1 1.6g 1.6g
let c_pf = 1e12*imag(-i(vgate))/(2*pi*1.6e9)
echo "c_pf = $&c_pf"
.endc
.end
