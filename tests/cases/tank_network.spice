* a core whose pair is a negative resistor, so that only the loss around it counts
.subckt pair a b
rnegative a b -500
.ends pair
.subckt vco_core TP TN VDD VSS
rloss TP TN ${loss}
rshuntp TP VSS 2k
rshuntn TN VSS 2k
ccouple TP TN 1p
ctail TAIL VSS 1p
xmn1 TP TN pair
.ends vco_core
.subckt gadrect_vco VDD VSS
xcore TP TN VDD VSS vco_core
.ends gadrect_vco
