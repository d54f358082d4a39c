* made-up schematic of the made-up extraction beside it: each instance has the summed width
* and the finger count of its extracted fingers
.subckt vco_core TP TN VDD VSS IBIAS VTUNE B2 B1 B0 NBIAS VREF
XMREF NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33
XMTAIL_0 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=2 ad=90 as=90 pd=604 ps=604
XMTAIL_1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=2 ad=90 as=90 pd=604 ps=604
XMN1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.46 as=1.22 pd=11.16 ps=10.44
XMN2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMP1 TP TN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.66 as=1.66 pd=10.66 ps=10.66
XMP2 TN TP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=0.83 as=0.83 pd=5.33 ps=5.33
XCCP TP GP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XRGP VREF GP VSS sky130_fd_pr__res_high_po w=0.69 l=8.6
XVARP_0 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_1 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_2 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_0 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_1 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XMS0 D0P G0 D0N VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.98 as=1.98 pd=12.66 ps=12.66
XMI0P H0 B0 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.33 as=0.33 pd=2.66 ps=2.66
.ends vco_core
