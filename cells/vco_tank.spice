* class-f3 tank, trap at 1.4 f0

.subckt vco_tank TP TN
* main inductors, 0.218 of l_eff (1.75 nh a side at 1.6 ghz with 5.65 pf)
xl1p TP TRAPP ind_q8 l=0.3811n
xl1n TN TRAPN ind_q8 l=0.3811n

* traps resonate at 2.24 ghz, lossless peaks at f0 and 3 f0
* the lowest ratio that keeps the ss_cold loop gain and the ss_hot code-7 swing, for the least tail pull
* mim bottom plates go to the centre tap, the ac ground of the tank
xltp TRAPP CT ind_q8 l=0.6705n
xctp TRAPP CT sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29 m=5
xltn TRAPN CT ind_q8 l=0.6705n
xctn TRAPN CT sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29 m=5
.ends vco_tank
