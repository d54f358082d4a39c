.subckt vco_core TP TN VDD VSS IBIAS VTUNE B2 B1 B0 NBIAS VREF

* bias reference
XRREF IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=5.73 l=13 $ 0.8 kohm, lifts vref 0.4 v above the diode, where the varactor halves the tail pull
XMREF NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=20.3 as=20.3 pd=144.1 ps=144.1 $ 4.2 ua/um, gm/id 7.6; tail's finger and length, for the ratio
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
XRVREF IBIAS VREF VSS sky130_fd_pr__res_high_po w=5.73 l=7.5 $ 0.5 kohm, leaves the tail gates most of the bench current while the varactor bias charges

* tail
XMTAIL_0 TAIL TAIL_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 ad=88.8 as=88.8 pd=630.3 ps=630.3 $ 10:1 in two, 5 ma for the ss_hot code-7 swing; the kit bins no single device over 1000 um
XMTAIL_1 TAIL TAIL_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 ad=88.8 as=88.8 pd=630.3 ps=630.3
XCTAIL TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2 $ 2 pf, shorts tail noise at 2 f0

* tail gate filter
* no dc current flows in the filter resistors, so each is a long pmos in triode with its
* gate on vss and its well on the unfiltered side, which leaves its drain junction unbiased
XMFT TAIL_GATE VSS NBIAS NBIAS sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 23 mohm (ss_hot) to 0.5 gohm (ff_cold) on the tail's 20 pf, pole 16 to 350 hz, leakage drop under 1 uv
XMST NBIAS START_B TAIL_GATE NBIAS sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ 1 kohm at ss_cold from the diode's own level, so it closes at any vdd; well on nbias, no junction bias

* varactor bias filter
XMFV VREF NBIAS VAR_BIAS VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak inversion on the 0.4 v lift, 11 mohm (ff_hot) to 2.4 gohm (ss_cold), pole 5 hz to 1.1 khz, r c^2 4e-15 at ss_hot
XCFV_0 VSS VAR_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=5.8 pd=43.0 ps=43.0 $ 3.4 pf a device in inversion, 13.6 pf in all, the charge that the fast start can move in time
XCFV_1 VSS VAR_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=5.8 pd=43.0 ps=43.0
XCFV_2 VSS VAR_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=5.8 pd=43.0 ps=43.0
XCFV_3 VSS VAR_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=5.8 pd=43.0 ps=43.0
XMSV VAR_BIAS START_B VREF VREF sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ 1 kohm, the pmos because vref sits above vdd less vtn at ss_cold

* fast start
* a divider compares vdd with the reference diode through a device at the reference's density;
* while vdd is under about 1.5 v the timer is held at zero, and it counts from the detector
XRDT VDD DIVIDE VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ trips at 1.31 v (fast and hot) to 1.51 v (ss_cold), under the 1.57 v of the loop gain and pushing runs
XRDB DIVIDE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMSINK MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 ua, near the reference's density; large for matching
XMPD MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU DETECT MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDET DETECT DIVIDE VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ under half the reference density, so detect falls once the divider nears nbias
XMPT TIMER MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ua into the timer
XMRST TIMER DETECT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ 0.6 pf, 1 ua ramps it by 1.6 mv/ns
* the gate resistor bypasses open first, at a low threshold, because the varactor gates rectify
* through them; the tail and varactor bias bypasses open later and take back that charge
XMI4P EARLY TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ threshold near 0.5 v
XMI4N EARLY TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5P EARLY_B EARLY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI5N EARLY_B EARLY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCEB EARLY_B VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, holds early_b on vdd against the gate swing that its wire and switches pick up
XMI6P START TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ threshold near 1.2 v
XMI6N START TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI7P START_B START VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI7N START_B START VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross pairs
* both pairs are low-threshold, because vtn + |vtp| of the standard devices exceeds 1.62 v at ss and -40 c
XMN1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=176 ps=176 $ 12.5 ua/um at balance, gm/id 15.5 (17.9 at ss_cold)
XMN2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=176 ps=176
XMP1 TP TN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=43.5 pd=330 ps=330 $ 6.7 ua/um, gm/id 6.3 (7.8 at ss_cold), loop gain 2.7 at ss_cold and 1.57 v
XMP2 TN TP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=43.5 as=43.5 pd=330 ps=330

* varactors
XCCP TP GP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2 $ 2 pf, half the varactor's top, so the tank sees less of its accumulation loss
XCCN TN GN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
XRGP VAR_BIAS GP VSS sky130_fd_pr__res_high_po w=0.69 l=8.6 $ 5.4 kohm, its noise stays near -130 dbc/hz at 1 mhz
XRGN VAR_BIAS GN VSS sky130_fd_pr__res_high_po w=0.69 l=8.6
XMSGP VAR_BIAS EARLY_B GP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 kohm past the gate resistor; well on vdd, because the gate swing would forward a junction to vref
XMSGN VAR_BIAS EARLY_B GN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVARP_0 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1 $ 48 fingers, 0.54 to 3.9 pf, 55 to 72 mhz a code at tt; one instance a finger for lvs; benches fold them into m
XVARP_1 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_2 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_3 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_4 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_5 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_6 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_7 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_8 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_9 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_10 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_11 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_12 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_13 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_14 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_15 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_16 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_17 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_18 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_19 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_20 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_21 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_22 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_23 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_24 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_25 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_26 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_27 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_28 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_29 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_30 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_31 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_32 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_33 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_34 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_35 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_36 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_37 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_38 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_39 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_40 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_41 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_42 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_43 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_44 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_45 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_46 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARP_47 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_0 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_1 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_2 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_3 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_4 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_5 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_6 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_7 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_8 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_9 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_10 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_11 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_12 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_13 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_14 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_15 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_16 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_17 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_18 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_19 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_20 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_21 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_22 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_23 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_24 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_25 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_26 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_27 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_28 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_29 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_30 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_31 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_32 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_33 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_34 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_35 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_36 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_37 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_38 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_39 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_40 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_41 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_42 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_43 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_44 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_45 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_46 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1
XVARN_47 GN VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1

* fixed capacitance
* two halves in anti-parallel, one in each mim column, so that each side sees one top plate
* and one bottom plate; 7.95 um keeps the area of the single 30 x 8 um plate
XCFIXA TP TN sky130_fd_pr__cap_mim_m3_1 w=15 l=7.95 $ puts the band between the ss_hot top and the ff_cold bottom
XCFIXB TN TP sky130_fd_pr__cap_mim_m3_1 w=15 l=7.95

* bank bit 0
XCB0P TP D0P sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 m=1 $ 0.52 pf lsb, about half the varactor's span a step
XCB0N TN D0N sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 m=1
XMS0 D0P G0 D0N VSS sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=9 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ ron 7.5 ohm at tt, q of the bit near 60; 12 um fingers for short drain bands
XRB0P D0P H0 VSS sky130_fd_pr__res_high_po w=0.69 l=40.5 $ 20 kohm, light against the off drain's reactance
XRB0N D0N H0 VSS sky130_fd_pr__res_high_po w=0.69 l=40.5
XMI0P H0 B0 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ body on its source, so the pin's ripple stays off the supply
XMI0N H0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the gate takes 0.95 of the bit through a bypassed divider, because overlap
* capacitance lifts a gate tied to the pin above the supply
XRG0A B0 G0 VSS sky130_fd_pr__res_high_po w=0.35 l=4.4 $ 5.3 kohm
XRG0B G0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
XCG0 G0 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1

* bank bit 1
XCB1P TP D1P sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 m=2
XCB1N TN D1N sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 m=2
XMS1 D1P G1 D1N VSS sky130_fd_pr__nfet_01v8 w=216 l=0.15 nf=18 ad=34.8 as=34.8 pd=245.8 ps=245.8 $ two rows of 9, ten drain strips a side
XRB1P D1P H1 VSS sky130_fd_pr__res_high_po w=0.69 l=40.5
XRB1N D1N H1 VSS sky130_fd_pr__res_high_po w=0.69 l=40.5
XMI1P H1 B1 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N H1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRG1A B1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.4
XRG1B G1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCG1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1

* bank bit 2
XCB2P TP D2P sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 m=4 $ msb a fifth short of four lsb, so code 4 at 0.8 v sits inside the band
XCB2N TN D2N sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 m=4
XMS2 D2P G2 D2N VSS sky130_fd_pr__nfet_01v8 w=324 l=0.15 nf=27 ad=48.7 as=48.7 pd=344.1 ps=344.1
XRB2P D2P H2 VSS sky130_fd_pr__res_high_po w=0.69 l=40.5
XRB2N D2N H2 VSS sky130_fd_pr__res_high_po w=0.69 l=40.5
XMI2P H2 B2 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N H2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRG2A B2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.4
XRG2B G2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCG2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
.ends vco_core
