* made-up flat vco_core in the shape that extraction gives: devices renumbered,
* fingers apart, drain and source in either order, dummies, wire capacitance
.subckt vco_core TP TN VDD VSS IBIAS VTUNE B2 B1 B0 NBIAS VREF
X0 TP TN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X1 TAIL TN TP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X3 TAIL TP TN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X4 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X5 TP TN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.35
X6 VDD TN TP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.35
X7 TN TP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.35
X8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.35
X9 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X10 VSS NBIAS TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X11 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X12 D0P G0 D0N VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.15
X13 D0N G0 D0P VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.15
X14 D1P G1 D1N VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.15
X15 D2P G2 D2N VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.15
X16 TP D0P sky130_fd_pr__cap_mim_m3_1 l=14.85 w=14.85
X17 TP D1P sky130_fd_pr__cap_mim_m3_1 l=14.85 w=14.85
X18 D1P TP sky130_fd_pr__cap_mim_m3_1 l=14.85 w=14.85
X19 TP D2P sky130_fd_pr__cap_mim_m3_1 l=14.85 w=14.85 m=4
X20 TN D0N sky130_fd_pr__cap_mim_m3_1 l=14.85 w=14.85
X21 xbit0_h D0P VSS sky130_fd_pr__res_high_po w=0.69 l=40.5
X22 a_120_340# B0 VREF VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 TP VSS 12.5f
Cw1 TN VSS 12.4f
Cw2 TAIL VSS 3.1f
Rtie0 VSS VSS 1m
.ends vco_core
