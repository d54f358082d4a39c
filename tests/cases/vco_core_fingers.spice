* made-up flat vco_core with fingers apart, as extraction writes them: devices
* renumbered, drain and source in either order, nets in lower case, wiring kept;
* the tail fingers are wide, so that the group splits like the drawn tail, and the
* XMN1 fingers have more drain than source diffusion
.subckt vco_core TP TN VDD VSS IBIAS VTUNE B2 B1 B0 NBIAS VREF
X0 TP TN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.61 ps=5.22 w=5 l=0.15
X1 tail TN TP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.61 pd=5.22 as=0.73 ps=5.58 w=5 l=0.15
X2 TN TP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15
X3 TP TN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.83 pd=5.33 as=0.83 ps=5.33 w=5 l=0.35
X4 VDD TN TP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.83 pd=5.33 as=0.83 ps=5.33 w=5 l=0.35
X5 TN TP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.83 pd=5.33 as=0.83 ps=5.33 w=5 l=0.35
X6 VSS NBIAS tail VSS sky130_fd_pr__nfet_01v8 ad=45 pd=302 as=45 ps=302 w=300 l=2
X7 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=45 pd=302 as=45 ps=302 w=300 l=2
X8 VSS NBIAS tail VSS sky130_fd_pr__nfet_01v8 ad=45 pd=302 as=45 ps=302 w=300 l=2
X9 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=45 pd=302 as=45 ps=302 w=300 l=2
X10 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=2
X11 d0n g0 d0p VSS sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X12 d0p g0 d0n VSS sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X13 VREF B0 h0 VREF sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.66 as=0.33 ps=2.66 w=1 l=0.15
X14 gp VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
X15 gp VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
X16 gp VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
X17 gn VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
X18 gn VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
X19 TP gp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X20 VREF gp VSS sky130_fd_pr__res_high_po_0p69 l=8.6
C0 TP VSS 12.5f
C1 TN VSS 12.4f
C2 tail VSS 3.1f
.ends vco_core
