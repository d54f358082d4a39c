* The drawn core carries its own tank path from the pins on its trunks to each device
* (the merged extraction), so the leads and the buffer meet the core at TP and TN.
.subckt gadrect_vco VDD VSS IBIAS VTUNE B2 B1 B0 LOP LON VLOB
xcore TP TN VDD VSS IBIAS VTUNE B2 B1 B0 NBIAS VREF vco_core
xtank INDP INDN vco_tank
xbuffer TP TN LOP LON VLOB NBIAS VDD VSS lo_buffer

* leads from the core pins to the inductor ports, 300 um of met5 20 um wide a side
* The kit's met5 model gives the lead's resistance (15 squares, 0.41 ohm at tt and
* 27 C) with its corner and temperature. Its 38 fF of area and 25 fF of fringe
* capacitance are wire estimates, split at both ends.
rleadp TP INDP sky130_fd_pr__res_generic_m5 w=20 l=300
rleadn TN INDN sky130_fd_pr__res_generic_m5 w=20 l=300
cleadpinp TP VSS 32f
cleadpinn TN VSS 32f
cleadindp INDP VSS 32f
cleadindn INDN VSS 32f
* bias line to the buffer, 150 um of met2, a wire estimate
cwirenbias NBIAS VSS 12f
.ends gadrect_vco
