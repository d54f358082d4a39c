.subckt lo_buffer INP INN LOP LON VLOB NBIAS VDD VSS

* input coupling
xcinp INP GP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pf, tank sees about 50 ff
xcinn INN GN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgp GP VB VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ 22 kohm, 50 times the coupling reactance
xrgn GN VB VSS sky130_fd_pr__res_high_po w=0.35 l=21

* pair and loads
xrlp VDD DP VSS sky130_fd_pr__res_high_po w=5.73 l=5.5 $ 384 ohm, 2 ma gives 1.5 v pp differential
xrln VDD DN VSS sky130_fd_pr__res_high_po w=5.73 l=5.5
xpairp DP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 25 ua/um at balance, gm/id 10 to 15
xpairn DN GN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* tail
xtail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=2 nf=48 ad=72.5 as=72.5 pd=514.5 ps=514.5 $ 4:1 from nbias, same density and length as the reference

* A small sink holds each drain about 20 mV below VDD when its side is off, so that
* feedthrough from the gate cannot lift the drain past the supply at ff_cold.
xkeepp DP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 50 ua, reference density
xkeepn DN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pair gate bias
* VB is the pair's Vgs plus about 0.45 V across xrs, so the tail drain stays above its
* 0.41 V vdsat at ss_hot and the level tracks the pair's threshold over corners.
xsink PG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 62 ua, reference density
xpdiode PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 1.5 ua/um, gm/id 7 to 9
xpmirror VB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ vdsat 0.17 to 0.24 v, 0.24 v headroom at 1.62 v
xreplica VB VB RS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pair density at 1/16 of its current
xrs RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=15 $ 7.6 kohm
xcvb VB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output coupling
* The switch gates are biased from VLOB, the mixer's own level, because a gate level
* tied to VDD cannot turn the switches on at 1.62 V and off at 1.98 V.
xcoutp DP LOP sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pf, 92% of the drain swing reaches the gates
xcoutn DN LON sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrop LOP VLOB VSS sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 11 kohm
xron LON VLOB VSS sky130_fd_pr__res_high_po w=0.35 l=10.5
.ends lo_buffer
