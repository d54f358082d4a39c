Trap ratio, tail path and varactor bias
=======================================

The trap ratio k sets where the trap in series with each main inductor resonates, as a multiple of the 1.6 GHz design carrier. It is chosen on the whole circuit by the tail current's pull on the frequency (K_tail), the slow-source terms of the phase-noise estimate and the in-circuit V3/V1, within three hard limits: a loop gain of at least 2 at ss_cold and 1.57 V with the lead and drawn resistance, a final swing at ss_hot, code 7, VTUNE 0.3 V above the 0.4 V liveness floor with margin, and coverage at every corner. The chosen tank has k = 1.4 with L_eff kept at 1.75 nH.

Every figure on this page comes from the schematic. Phase-noise terms are estimates. The slow-source terms of the sweep (tail current, VREF, VTUNE feed) are taken by the tank probe at the cycle's mean operating point, each as K² S / (2 Δf²), with K from plus and minus steps on the whole circuit and S from .noise. The device terms of the ISF run are in the phase_noise and baseline benches only. Baseline terms are given at the baseline's own carrier.

Substitution runs
-----------------

Before any re-sizing, parts of the first circuit (k = 1.5) were replaced one at a time at tt, mid code, and the tank probe was run on each (``make substitution``). The triode share is the fraction of each cycle in which a device conducts with its drain-source voltage below vdsat.

.. list-table::
   :header-rows: 1

   * - case
     - f (MHz)
     - V1 (V)
     - V3/V1
     - K_tail (MHz/mA)
     - tail node (ohm)
     - VTUNE (%/V)
     - VREF (%/V)
     - triode share, PMOS / NMOS
     - tail mean (V)
   * - class-F3, as built
     - 1578
     - 0.702
     - 0.0044
     - 3.29
     - 14.5
     - 5.33
     - -7.49
     - 0.31 / 0
     - 0.648
   * - baseline, as built
     - 3111
     - 0.261
     - 0.0061
     - -2.34
     - 18.5
     - 3.82
     - -2.19
     - 0 / 0
     - 0.508
   * - varactor as a 0.47 pF MIM
     - 1578
     - 0.778
     - 0.0198
     - 5.78
     - 28.2
     - 0
     - -3.70
     - 0.34 / 0.10
     - 0.666
   * - varactor gates at 0 V
     - 1599
     - 0.790
     - 0.0218
     - 6.43
     - 30.4
     - 0.003
     - -4.06
     - 0.34 / 0.12
     - 0.668
   * - tail capacitor 8 pF
     - 1572
     - 0.723
     - 0.0077
     - 4.20
     - 17.8
     - 5.19
     - -7.92
     - 0.32 / 0
     - 0.657
   * - no tail capacitor
     - 1574
     - 0.635
     - 0.0217
     - 2.14
     - 8.8
     - 6.02
     - -7.43
     - 0.29 / 0
     - 0.626
   * - both pairs half as wide
     - 1615
     - 0.638
     - 0.0035
     - -0.38
     - 23.6
     - 6.55
     - -6.48
     - 0.25 / 0
     - 0.443

V1 is the fundamental's peak of the differential voltage at the core pins, and V3/V1 is taken over 50 whole cycles. The varactor carries most of the third-harmonic load: as a linear MIM of the same value, or held in depletion, it lets V3/V1 rise about fivefold. The tail capacitor's 2 f0 path matters too, in both directions. Neither substitution removes K_tail, which is therefore not a varactor effect.

The class-F3 oscillator is more sensitive than the baseline to VTUNE per percent of carrier (5.33 against 3.82 %/V), although the ideal tanks predict 0.31 against 0.50 of a capacitance change. The varactor's large-signal capacitance slope grows with the swing across it. The baseline's VTUNE sensitivity follows its own amplitude through the sweep below (1.57, 2.66, 3.82 and 4.93 %/V at V1 of 0.11, 0.19, 0.26 and 0.33 V), while the class-F3's stays near 5.3 %/V at V1 of 0.5 to 0.75 V. The larger class-F3 swing outweighs the trap's lower weight. VREF adds a second path. VREF hangs from the reference diode's node through a small resistor, so a disturbance of VREF also moves the tail current (about 10 mA/V at the 800 ohm that VREF presents), and K_tail turns that into frequency. The class-F3 VREF sensitivity therefore follows K_tail through the sweep (-4.5, -5.9, -7.5 and -8.9 %/V for K_tail of -1.6, 0.5, 3.3 and 5.8 MHz/mA). With the varactor as a MIM, what is left (-3.7 %/V) is the off bank drains' path.

Both tails stay in saturation for the whole cycle (triode share 0, tail node 0.59 V lowest in the class-F3 run and 0.50 V in the baseline). A current injected into the tail node therefore cannot leave through the tail device, and the node moves by the common-mode resistance of the stack above it. That resistance is 14.5 ohm in the class-F3 run and 18.5 ohm in the baseline on this netlist, and across the sweep it follows the amplitude and K_tail (2.2 to 24.5 ohm for k of 1.3 to 1.6). The 38 ohm and under 1 ohm figures of the netlist before the lead resistance was added were not reproduced. What differs between the two tanks is the pair: the class-F3 PMOS spends 0.22 to 0.33 of each cycle in triode and the baseline's never does.

Trap-ratio sweep
----------------

``make ksweep`` rebuilds vco_tank at each k on the committed core with L_eff and the trap's lossless peaks at f0 and 3 f0 kept, runs the tank probe on both tanks at tt, core_dc at ss_cold and the tuning bench at the coverage corners. The table below is from that sweep on the first circuit's core (L_eff 1.75 nH, 8:1 tail, coverage at ss_hot only). A dead code stops the tuning bench, and its swing is given instead.

.. list-table::
   :header-rows: 1

   * - k
     - K_tail (MHz/mA)
     - V1 (V)
     - V3/V1
     - tail term, 1 MHz / 100 kHz (dBc/Hz)
     - VREF term, 1 MHz / 100 kHz
     - VTUNE term, 1 MHz / 100 kHz
     - baseline f (MHz), K_tail, V1
     - baseline tail term
     - baseline VREF term
     - loop gain, ss_cold
     - lowest ss_hot swing (V)
     - ss_hot coverage (MHz)
   * - 1.3
     - -1.59
     - 0.516
     - 0.0147
     - -135.3 / -108.8
     - -131.3 / -105.8
     - -132.3 / -112.3
     - 3569, -2.22, 0.107
     - -132.5 / -106.0
     - -141.5 / -116.0
     - 1.74
     - 0.392, dead
     - none
   * - 1.4
     - 0.54
     - 0.628
     - 0.0085
     - -144.7 / -118.2
     - -128.9 / -103.5
     - -132.1 / -112.1
     - 3324, -2.70, 0.194
     - -130.8 / -104.3
     - -134.8 / -109.3
     - 2.03
     - 0.383, dead
     - none
   * - 1.5
     - 3.27
     - 0.702
     - 0.0044
     - -129.0 / -102.5
     - -126.9 / -101.4
     - -132.3 / -112.3
     - 3111, -2.34, 0.261
     - -132.0 / -105.5
     - -131.6 / -106.2
     - 2.25
     - 0.388, dead
     - none
   * - 1.6
     - 5.76
     - 0.753
     - 0.0042
     - -124.1 / -97.6
     - -125.3 / -99.9
     - -132.5 / -112.5
     - 2924, -2.60, 0.325
     - -131.1 / -104.5
     - -128.2 / -102.7
     - 2.43
     - 0.431
     - 3.1

K_tail crosses zero between k = 1.3 and 1.4, and V3/V1 rises as k falls. Note that the first circuit, with the lead and drawn resistance in place, already fails the ss_hot liveness floor at k = 1.5 (code 7, VTUNE 0.3 V, 0.388 V), so every k below 1.6 needs re-balancing.

K_tail also follows the amplitude. The re-balancing runs at k = 1.4 show it:

.. list-table::
   :header-rows: 1

   * - change at k = 1.4
     - K_tail (MHz/mA)
     - V1 (V)
     - tail / VREF term at 100 kHz
     - loop gain, ss_cold
     - lowest ss_hot swing (V)
   * - L_eff x1.2, long reference, smaller LSB
     - 5.78
     - 0.717
     - -104.2 / -106.4
     - 2.48
     - 0.448
   * - same at k = 1.35
     - 3.31
     - 0.668
     - not run
     - not run
     - not run
   * - long reference, 9:1 tail
     - 0.65
     - 0.621
     - -122.4 / -110.0
     - 2.02
     - 0.387, dead
   * - long reference, 11:1 tail
     - 3.99
     - 0.765
     - -105.2 / -107.8
     - 2.17
     - 0.455
   * - 9:1 tail, wider bank switches
     - 0.81
     - 0.626
     - -120.4 / -110.0
     - 2.03
     - 0.400, dead

A larger L_eff or tail current buys loop gain and ss_hot swing but moves the K_tail zero below k = 1.3, where Z(f0) and the loop gain fall again. The wider bank switches lift the high codes, whose loss sets the ss_hot swing, without raising the mid-code amplitude much.

Choice
------

The sweep chose k = 1.4 with L_eff 1.75 nH, a 10:1 tail (W/L) against a reference of W 360 um and L 6 um, bank switches twice (bits 0 and 1) and 1.5 times (bit 2) as wide as before, a bank LSB of 15.4 um squares and a fixed MIM of 30 by 18.36 um. The extra tail current that the ss_hot swing needs raises the amplitude, so K_tail at tt rises from the 0.65 MHz/mA of the 9:1 tail to 2.89 MHz/mA, against 3.29 for the first circuit. The table below is that intermediate netlist on the schematic (commit e178673). The netlist that was drawn differs from it in three ways, and its figures are in the README's results: the reference is back at the tail's finger and length with a 10:1 ratio by finger count, because the long reference settled too slowly and could not sit in the tail's rows; the off bank drains hang from VREF again, because the separate node followed VREF and removed none of its noise; and the fixed MIM is 30 by 10.2 um, which offsets the drawn wiring. The core has since changed again (the varactor bias below, a 48-finger varactor behind 2 pF couplers, a shorter MSB and wider switch fingers, each with its note in "Design failures"), and the README's results are from that core.

.. list-table::
   :header-rows: 1

   * - figure (schematic)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - mid-code frequency at the mixer's gates (MHz)
     - 1578.6
     - 1499.5
     - 1517.7
     - 1661.6
   * - V1 (V) and V3/V1 at mid code
     - 0.713, 0.0098
     - 0.616, 0.0148
     - 0.719, 0.0336
     - 0.790, 0.0069
   * - V3/V1, code 7 at 0.3 V and code 0 at 1.3 V
     - 0.0171, 0.0739
     - 0.0136, 0.0506
     - 0.0146, 0.0022
     - 0.0163, 0.0982
   * - PMOS triode share at mid code
     - 0.32
     - 0.29
     - 0.13
     - 0.32
   * - coverage margin (MHz)
     - 6.94
     - 3.20
     - 5.03
     - 8.43
   * - code 7 swing at 0.3 V (V peak)
     - 0.570
     - 0.419
     - 0.554
     - 0.709
   * - loop gain at VDD less 50 mV
     - 2.47
     - not run
     - 2.12
     - not run
   * - VREF within 10 mV after the supply step (ns)
     - 90.5
     - 129.6
     - 92.0
     - 62.7

The runs are ``signoff sim signoff/gadrect_vco.toml top --corner tt,ss_hot,ss_cold,ff_cold --samples 0``, the same for tuning, and core_dc at tt and ss_cold. At tt the baseline bench's own sensitivity runs give K_tail 2.89 MHz/mA, VREF -106.8 MHz/V and VTUNE 71.7 MHz/V.

Ct moved by -10% and +10% at the chosen point (``python3 tools/ksweep.py --spread 1.4``, tt, mid code) gives K_tail of 3.72 and 2.12 MHz/mA against 2.89, with the carrier at 1614.1 and 1544.7 MHz against 1578.5 MHz and V3/V1 of 0.0076 and 0.0125.

Coverage holds at every corner but nowhere with the 10 MHz design margin. At ss_hot a code's VTUNE span is about 46 MHz against steps near 39 MHz, so neighbouring codes overlap by about 7 MHz, and the band's ends sit 8 to 14 MHz inside the outer codes. A margin of 10 MHz needs a wider varactor span, which raises the VTUNE and gate-resistor terms. The ss_hot code 7 swing clears the liveness floor by 5%. VREF settles within 100 ns except at ss_hot (129.6 ns), because the bench current must charge the mirror's gate capacitance before the reference diode conducts.

Quiet varactor bias
-------------------

VREF feeds the varactor gates through their 5.4 kohm resistors and the off bank drains through the bank inverters. A separate node for the off drains, hung from VREF through 2.2 kohm and a 1 pF MIM, was tried in the intermediate netlist and dropped, because at 100 kHz it follows VREF. A reference of W 360 um and L 6 um (nine times the area) brought the tank probe's VREF density at 100 kHz from 10.2 to 4.9 nV/sqrt(Hz) at k = 1.4, but it was dropped with the long reference. The white part is the thermal noise of the 810 ohm that VREF presents, and on its own it holds the term near -111 dBc/Hz at 100 kHz at -92 MHz/V. The -112 dBc/Hz aim therefore needs a lower reference impedance or a smaller VREF sensitivity as well.

Varactor bias
-------------

Once the core was drawn, K_tail on the extracted core at tt was 4.58 MHz/mA, and the tail current was again the largest term at 100 kHz. Short transients of the whole circuit with plus and minus 100 uA into the tail show that the pull depends on the varactor's gate bias and not on the off bank drains:

.. list-table::
   :header-rows: 1

   * - VREF moved by
     - VREF (V)
     - K_tail, varactor gates and off drains moved (MHz/mA)
     - K_tail, varactor gates only
     - K_tail, off drains only
   * - -0.2 V
     - 0.83
     - 7.35
     - not run
     - not run
   * - 0
     - 1.03
     - 5.32
     - 5.32
     - 5.32
   * - +0.2 V
     - 1.23
     - 2.56
     - 2.63
     - 5.32
   * - +0.3 V
     - 1.33
     - 2.20
     - not run
     - not run
   * - +0.4 V
     - 1.43
     - 2.59
     - 2.60
     - 5.31
   * - +0.5 V
     - 1.53
     - 3.09
     - not run
     - not run

These runs took the extracted core of commit 587aeb1 at tt, mid code, 400 ns from the supply step, with the frequency over cycles 450 to 600 and VREF, or the feed of the gates or of the off drains alone, moved by an ideal source in a scratch deck. The drawn core lifts VREF by 0.2 V with a 0.8 kohm reference resistor instead of 0.4 kohm (the third attempt on the 100 kHz row, in "Design failures"). A larger step gains little and costs more of the IBIAS pin's headroom under the supply and of the varactor couplers' settling.
