.subckt mixer_lo_load LOP LON VLOB VDD VSS

* mixer bias
vsource SRC VSS 0.9
rrfp SRC RFP 50
rrfn SRC RFN 50
rifp SRC IFP 50
rifn SRC IFN 50

* switches
* Each drain sits 15 mV below its IF node, so a switch carries DC current only while it
* is on. A testbench reads a switch's resistance by rerunning with its own vprobe at
* -15 mV and differencing at equal instants, with the other switches' offsets unchanged.
* The channel current is taken as half the drain current minus half the source current
* (vsense). The offset change also moves the overlap charge, and that current enters both
* terminals alike, so it cancels.
vprobe1 IFP D1 0.015
vprobe2 IFN D2 0.015
vprobe3 IFP D3 0.015
vprobe4 IFN D4 0.015
vsense1 RFP S1 0
vsense2 RFP S2 0
vsense3 RFN S3 0
vsense4 RFN S4 0
xm1 D1 LOP S1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 D2 LON S2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm3 D3 LON S3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm4 D4 LOP S4 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* gate wiring
cwp LOP VSS 30f
cwn LON VSS 30f

* gate level
* VLOB is one switch threshold above the mixer's 0.9 V, body effect included. It reaches
* 1.79 V at ss_cold, above VDD, so the replica is fed by a current (the mixer's own
* bias) and not by a resistor from VDD.
ilob VSS VLOB 20u
xreplica VLOB VLOB SRC VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one switch finger at 4 ua/um
xclob VLOB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mixer_lo_load
