.include vco_core_drawn.spice

.subckt gadrect_vco VDD VSS IBIAS VTUNE B2 B1 B0 LOP LON VLOB
xcore TP TN VDD VSS IBIAS VTUNE B2 B1 B0 NBIAS VREF vco_core
xdrawn TP TN PINP PINN vco_core_drawn
xtank INDP INDN vco_tank
xbuffer PINP PINN LOP LON VLOB NBIAS VDD VSS lo_buffer

* leads from the core pins to the inductor ports, 300 um of met5 20 um wide a side
* The kit's met5 model gives the lead's resistance (15 squares, 0.41 ohm at tt and
* 27 C) with its corner and temperature. Its 38 fF of area and 25 fF of fringe
* capacitance are wire estimates, split at both ends.
rleadp PINP INDP sky130_fd_pr__res_generic_m5 w=20 l=300
rleadn PINN INDN sky130_fd_pr__res_generic_m5 w=20 l=300
cleadpinp PINP VSS 32f
cleadpinn PINN VSS 32f
cleadindp INDP VSS 32f
cleadindn INDN VSS 32f
* bias line to the buffer, 150 um of met2, a wire estimate
cwirenbias NBIAS VSS 12f
.ends gadrect_vco
