* class-f3 tank, trap at 1.5 f0

.subckt vco_tank TP TN
* main inductors, 0.25 of l_eff (1.75 nh a side at 1.6 ghz with 5.65 pf)
xl1p TP TRAPP ind_q8 l=0.4375n
xl1n TN TRAPN ind_q8 l=0.4375n

* traps resonate at 2.4 ghz, lossless peaks at f0 and 3 f0
* lt 0.417 of l_eff, ct 1.07 of the tank's c (6.03 pf from four 27.3 um units)
* mim bottom plates go to the centre tap, the ac ground of the tank
xltp TRAPP CT ind_q8 l=0.7292n
xctp TRAPP CT sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=4
xltn TRAPN CT ind_q8 l=0.7292n
xctn TRAPN CT sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=4
.ends vco_tank
