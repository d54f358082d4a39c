gadrect-vco datasheet
=====================

gadrect-vco is a 1.6 GHz LC VCO hard block on SKY130 for the frequency synthesizer of a GNSS L1 receiver. A complementary cross-coupled pair drives a class-F3 tank, whose trap in series with each main inductor adds a resonance near three times the carrier and squares the tank voltage. Coarse tuning is a 3-bit MIM bank on static pins and fine tuning an AC-coupled MOS varactor on VTUNE. A CML buffer drives the switch gates of a passive mixer through AC coupling. The core (pair, tail mirror, varactor and bank) is drawn and extracted. The tank inductors are lumped models with a Q of 8, placed outside the core, and the buffer is a schematic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 24 52

   * - pin
     - direction
     - level
     - notes
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - core and buffer
   * - VSS
     - ground
     - 0 V
     -
   * - IBIAS
     - input
     - 500 uA into the pin
     - bench current from VDD into a diode-connected NMOS; the pin sits near 1.2 V
   * - VTUNE
     - input
     - 0.3 to 1.3 V
     - varactor wells, high impedance; frequency rises with VTUNE
   * - B2, B1, B0
     - input
     - 0 or VDD
     - static bank code, B2 the MSB; a set bit adds capacitance and draws 17 uA
   * - LOP, LON
     - output
     - at least 600 mVpp differential
     - AC-coupled through MIM to the mixer's switch gates
   * - VLOB
     - input
     - mixer source level plus one threshold
     - DC level of LOP and LON, supplied by the mixer through 11 kohm a side

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - condition
     - range
   * - supply
     - 1.62 to 1.98 V, no trim
   * - temperature
     - -40 to 85 C
   * - bias
     - 500 uA into IBIAS
   * - LO load
     - four nfet_01v8 switches of W 20 um and L 0.15 um, sources at 0.9 V through 50 ohm
   * - corners simulated
     - tt (1.8 V, 27 C); ss_hot (ss, 1.62 V, 85 C, res and cap high); ss_cold (ss, 1.62 V, -40 C, res and cap high); ff_cold (ff, 1.98 V, -40 C, res and cap low)

Results
-------

Every figure comes from ``signoff run --release`` on each configuration at commit c38da8b (the release run in the document "gadrect-vco", section "Sign-off"), on the extracted core unless its view says otherwise. The model has since changed only in how it holds its phase in the operating point and in a bound on its time step, and the CI run of commit db47555 reproduced every figure of the table. Phase noise is an estimate from impulse-sensitivity functions and .noise, never a measurement. The model rows compare the Verilog-A model with fresh transistor runs at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 9 24

   * - figure (row)
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - view and bench
   * - LO frequency, code 4, VTUNE 0.8 V (main_tt)
     - 1550 to 1650 MHz
     - 1562.9
     -
     -
     -
     - extracted, top
   * - band coverage margin (coverage)
     - at least 0 MHz
     - 12.42
     - 12.79
     - 12.23
     - 10.78
     - extracted, tuning
   * - phase noise at 1 MHz (pn_1m)
     - at most -115 dBc/Hz
     - -121.86
     - -119.25
     - -122.41
     - -118.54
     - extracted, phase_noise, estimate
   * - phase noise at 1 MHz, stretch (pn_1m_stretch)
     - at most -122 dBc/Hz
     - -121.86
     -
     -
     -
     - extracted, phase_noise, estimate; missed
   * - 100 kHz gain over the baseline (pn_gain_100k)
     - at least 4 dB
     - no figure
     -
     -
     -
     - schematic, baseline; unmet, pending
   * - start-up t90 from a supply step (startup)
     - at most 300 ns
     - 40.1
     - 52.9
     - 44.3
     - 32.5
     - extracted, top
   * - start-up t90, worst of 8 mismatch samples (startup_mismatch)
     - at most 300 ns
     -
     - 53.4
     - 45.4
     -
     - extracted, top
   * - LO swing at the mixer's gates (lo_swing)
     - at least 600 mVpp
     - 1421
     - 1493
     - 1551
     - 1261
     - extracted, top
   * - supply pushing, code 4 (pushing)
     - at most 40 MHz/V
     - 2.81
     - 12.85
     - 22.41
     - 1.00
     - extracted, pushing
   * - supply current, core and buffer (supply_current)
     - at most 11 mA
     - 7.63
     -
     -
     -
     - extracted, top
   * - model frequency error, worst code (model_agreement)
     - at most 1.5%
     - 0.087
     - 0.033
     - 0.039
     - 0.104
     - model against extracted, model
   * - band coverage margin of the fitted model (model_coverage)
     - at least 0 MHz
     - 12.29
     - 12.70
     - 11.90
     - 10.63
     - model, model
   * - largest MOS terminal-pair voltage (device_voltage)
     - at most 1.98 V
     - 1.790
     - 1.612
     - 1.676
     - 1.967
     - extracted, top
   * - mixer switch on-resistance (lo_switch_on)
     - at most 200 ohm
     - 94.8
     - 106.7
     - 71.3
     - 93.6
     - extracted, lo_switch
   * - mixer switch off-resistance (lo_switch_off)
     - at least 10 kohm
     - 3.97 M
     - 4.28 M
     - 31.7 M
     - 10.1 M
     - extracted, lo_switch
   * - loop gain at VDD less 50 mV (loop_gain)
     - at least 2
     -
     -
     - 2.008
     -
     - extracted, core_dc
   * - core alone, loop gain at 1.57 V (vco_core core_loop_gain)
     - at least 2
     -
     -
     - 2.044
     -
     - extracted, core_alone

The same runs give these diagnostics, which no row judges. All but the last are at code 4 and VTUNE 0.8 V.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - diagnostic (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tank fundamental V1, differential peak (top)
     - 0.703 V
     - 0.516 V
     - 0.741 V
     - 0.887 V
   * - V3/V1 of the tank voltage (top)
     - 0.0244
     - 0.0195
     - 0.0268
     - 0.0331
   * - share of each cycle in triode, NMOS / PMOS pair device (top)
     - 0 / 0.311
     - 0 / 0.228
     - 0 / 0.134
     - 0.156 / 0.347
   * - K_tail, frequency against a DC current into the tail (phase_noise)
     - 1.35 MHz/mA
     - -1.50 MHz/mA
     - -0.73 MHz/mA
     - 6.73 MHz/mA
   * - VREF within 10 mV of its final cycle mean, from the supply step (top)
     - 143 ns
     - 182 ns
     - 172 ns
     - 111 ns
   * - code 7 final swing at VTUNE 0.3 V, peak (tuning)
     - 0.664 V
     - 0.459 V
     - 0.691 V
     - 0.842 V

The baseline oscillator, the same netlist with each trap shorted at equal current, swings 0.221 V peak at tt, under the 0.4 V at which the benches call an oscillator live, so pn_gain_100k has no figure. The class-F3 side on the schematic core is -96.67 dBc/Hz at 100 kHz. The row stays on the pending list with its best figure, -7.4 dB, from the first circuit.

Tuning
------

.. image:: plots/tuning_curves.png

Frequency rises with VTUNE along the varactor's S-curve, which is steepest near 0.95 V, and falls with the bank code. The table gives each code's range over VTUNE 0.3 to 1.3 V and its Kvco at 0.8 V and at its steepest, from the model at each corner (``make model-records``, cards of the model bench at commit c4a2ded). On a 50 mV grid of transistor runs at tt, code 4, the model is within -0.23 and +1.35 MHz of the circuit and its Kvco follows the circuit's, whose largest slope is 129.1 MHz/V (same target).

.. list-table::
   :header-rows: 1
   :widths: 8 23 23 23 23

   * - code
     - tt (MHz; MHz/V)
     - ss_hot (MHz; MHz/V)
     - ss_cold (MHz; MHz/V)
     - ff_cold (MHz; MHz/V)
   * - 0
     - 1667.6 to 1735.8; 98.9, 126.1
     - 1597.3 to 1665.7; 112.8, 126.0
     - 1616.2 to 1684.6; 97.5, 126.5
     - 1742.5 to 1809.5; 80.2, 129.9
   * - 1
     - 1629.8 to 1694.6; 94.0, 122.3
     - 1558.0 to 1623.9; 106.4, 126.3
     - 1577.3 to 1642.0; 94.0, 121.7
     - 1705.3 to 1768.8; 75.0, 125.0
   * - 2
     - 1593.0 to 1654.8; 87.1, 119.9
     - 1519.3 to 1583.4; 105.3, 127.4
     - 1539.4 to 1601.1; 90.6, 121.2
     - 1669.2 to 1729.5; 68.4, 120.3
   * - 3
     - 1558.9 to 1618.2; 82.0, 117.8
     - 1483.6 to 1545.6; 99.3, 126.6
     - 1504.4 to 1563.5; 87.2, 121.1
     - 1636.0 to 1693.4; 64.5, 115.7
   * - 4
     - 1549.7 to 1608.6; 81.0, 119.5
     - 1473.6 to 1535.4; 97.6, 128.5
     - 1494.8 to 1553.6; 85.8, 122.3
     - 1627.2 to 1684.0; 63.3, 115.5
   * - 5
     - 1517.5 to 1574.2; 76.1, 118.2
     - 1440.0 to 1499.6; 94.0, 126.2
     - 1461.6 to 1518.3; 82.2, 123.8
     - 1596.0 to 1650.2; 59.2, 111.5
   * - 6
     - 1485.8 to 1540.5; 72.9, 117.5
     - 1407.1 to 1464.4; 90.4, 123.2
     - 1429.0 to 1483.8; 79.1, 123.9
     - 1565.4 to 1617.2; 55.8, 107.5
   * - 7
     - 1456.4 to 1509.2; 67.2, 117.0
     - 1376.8 to 1431.7; 85.7, 122.8
     - 1398.9 to 1451.7; 76.1, 122.2
     - 1537.1 to 1586.6; 53.0, 103.5

Behavioural model
-----------------

``model/gadrect_vco.va`` has the top cell's ports and is compiled by OpenVAF (``make model``). Phase is integrated on an internal node as the deviation from f_nom = 1.6 GHz, held at zero in the operating point, and the outputs are LOP - VLOB = A/2 cos θ and LON - VLOB = -A/2 cos θ, with θ = 2π f_nom t plus that deviation. The bank code is decoded by a smooth threshold on each bit at VDD/2 (tanh over 20 mV), which blends the eight codes' equations. Each code c has

   f = f_mid,c + f_span,c tanh((VTUNE - v_mid,c) / v_width,c) + pushing (VDD - vdd_nom)

and its own LO amplitude A_c. VDD draws idd, and IBIAS is a resistor r_ibias that sits at the bench level with 500 uA.

The model bench fits every parameter at its corner. Block runs of the whole circuit at VTUNE 0.3, 0.55, 1.05 and 1.3 V for every code give the four S-curve parameters of each code and its amplitude. Two runs at code 4 and VTUNE 0.55 V, with VDD 50 mV below and above the corner's, give the pushing. Every run is 50 nominal periods long, starts from a fixed differential kick and is measured over its last 20 cycles at the mixer's gates. The bench then runs the model and the transistors at VTUNE 0.8 V, a point that the fit never sees, for every code, and prints the largest frequency error (err_pct) and the band coverage of the fitted curves on a grid of 201 VTUNE points (cover_margin_mhz). ``model/cards/`` holds the card of each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - model bench figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - code with the largest error at 0.8 V
     - 4
     - 7
     - 0
     - 0
   * - fitted pushing (MHz/V)
     - 2.42
     - 11.91
     - 19.33
     - 0.83
   * - fitted idd (mA)
     - 7.199
     - 7.030
     - 7.099
     - 7.276
   * - LO amplitude A, codes 0 and 7 (V peak)
     - 0.740, 0.716
     - 0.787, 0.745
     - 0.797, 0.780
     - 0.643, 0.633
   * - CPU time of the bench (s)
     - 147.2
     - 146.5
     - 150.8
     - 149.7

The model holds frequency, LO amplitude and supply current only. It has no phase noise, no start-up, no amplitude dynamics and no harmonic content. Its pushing is one static figure a corner, taken at a single point, and it lies 7 to 17% under the pushing bench's figures at VTUNE 0.8 V (compare the two tables). The time step is bounded to a twentieth of a period, so a coarse tstep cannot alias the carrier. After a 100 mV supply step at tt, code 4 and VTUNE 0.8 V, the model moves by 0.25 MHz within a nanosecond, while the transistors dip by about 2 MHz and settle 0.54 MHz higher, within 0.1 MHz of their final value after 150 ns (``make model-records``, commit c4a2ded).

.. image:: plots/supply_step.png

Tank waveforms
--------------

.. image:: plots/tank_waveforms.png

At tt, code 4 and VTUNE 0.8 V the class-F3 tank swings 0.694 V peak at 1563.1 MHz (extracted core). The baseline, with its traps shorted and only the 0.381 nH main inductors left, runs at 3561.0 MHz and swings 0.214 V peak (schematic core, as the baseline bench builds it). Both come from transients of ``make plots`` on the netlist of commit feeb3d7, whose circuit is the released one.

Phase-noise estimate
--------------------

.. image:: plots/phase_noise_terms.png

At tt the estimate is -99.75 dBc/Hz at 100 kHz and -121.86 dBc/Hz at 1 MHz (phase_noise, extracted, commit feeb3d7). At 100 kHz the slow sources lead: VREF (-104.0 dBc/Hz), the tail current (-108.4) and the two varactor gates (-109.1 and -109.3). At 1 MHz the VREF, varactor-gate, tank-loss and VTUNE-feed terms lie within 4 dB of each other. The baseline has no estimate on this netlist, because it runs under the liveness floor.

Layout
------

.. image:: ../layout/vco_core.png

The core is 148.6 by 417.8 um (62084 um²), with an LVS match of 142 devices and 11 ports and 3863 fF of extracted wiring (vco_core release run). The KLayout deck reports no error. Magic's full rules report each of the 96 varactor fingers as an uncontacted tap (licon.16), which the kit's own cap_var_lvt cell shows as well, and the item stays on the pending list as a tool row.
