.subckt gadrect_vco VDD VSS IBIAS VTUNE B2 B1 B0 LOP LON VLOB
xcore TP TN VDD VSS IBIAS VTUNE B2 B1 B0 NBIAS VREF vco_core
xtank TP TN vco_tank
xbuffer TP TN LOP LON VLOB NBIAS VDD VSS lo_buffer

* wire estimates, not components
* tank nodes to the inductor ports, 300 um of met4 a side
cwiretp TP VSS 45f
cwiretn TN VSS 45f
* bias lines to the buffer, 150 um of met2
cwirenbias NBIAS VSS 12f
.ends gadrect_vco
