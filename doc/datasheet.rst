gadrect-vco datasheet
=====================

gadrect-vco is a 1.6 GHz LC VCO hard block on SKY130 for the frequency synthesizer of a GNSS L1 receiver. A complementary cross-coupled pair drives a class-F3 tank, whose trap in series with each main inductor adds a second resonance near three times the carrier (Kim et al., "A Low Phase Noise LC VCO in 65 nm CMOS Process Using Rectangular Switching Technique", section II). In this design the third harmonic stays small (V3/V1 of 0.021 to 0.041 at mid code, diagnostics in the section "Results"), so the tank voltage is close to a sine. Coarse tuning is a 3-bit MIM bank on static pins and fine tuning an AC-coupled MOS varactor on VTUNE. A CML buffer drives the switch gates of a passive mixer through AC coupling. The core (pair, tail mirror, varactor and bank) is drawn and extracted. The tank inductors are lumped models with a Q of 8, placed outside the core, and the buffer is a schematic.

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
     - bench current from VDD into a diode-connected NMOS through 0.8 kohm; the pin sits at 1.14 to 1.29 V over the corners. The frequency moves by -116 to -145 MHz/mA of a dc pin current (tt to ss_cold). The estimate assumes a noiseless bench current. For a pin term 10 dB under the estimate at every corner, the pin's noise current must stay under 8.0e-20 A²/Hz at 100 kHz and 4.1e-20 A²/Hz at 1 MHz (set by ss_cold, phase_noise, extracted, CI run of commit 9468883)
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

The result of every row at every corner, with its view, bench and margin, is in the document "gadrect-vco", section "Results", from the CI run of commit 9468883 on the extracted core with its drawn tank tree. Phase noise is an estimate from impulse-sensitivity functions and .noise, never a measurement.

The same run gives these diagnostics, which no row judges. All but the last are at code 4 and VTUNE 0.8 V.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - diagnostic (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tank fundamental V1, differential peak (top)
     - 0.732 V
     - 0.541 V
     - 0.762 V
     - 0.915 V
   * - V3/V1 of the tank voltage (top)
     - 0.0253
     - 0.0206
     - 0.0243
     - 0.0406
   * - share of each cycle in triode, NMOS / PMOS pair device (top)
     - 0 / 0.320
     - 0 / 0.245
     - 0 / 0.150
     - 0.176 / 0.353
   * - K_tail, frequency against a DC current into the tail (phase_noise)
     - 3.15 MHz/mA
     - -0.40 MHz/mA
     - 5.17 MHz/mA
     - 6.78 MHz/mA
   * - K at TAIL_GATE and at VAR_BIAS, solved jointly (phase_noise)
     - -120.7 / -78.7 MHz/V
     - -4.6 / -99.1 MHz/V
     - -227.9 / -90.3 MHz/V
     - -328.1 / -56.4 MHz/V
   * - phase noise at 100 kHz (phase_noise, estimate)
     - -104.46 dBc/Hz
     - -103.05 dBc/Hz
     - -104.00 dBc/Hz
     - -101.97 dBc/Hz
   * - release of the fast start after the supply step (top)
     - 590.1 ns
     - 671.0 ns
     - 531.8 ns
     - 506.6 ns
   * - code 7 final swing at VTUNE 0.3 V, peak (tuning)
     - 0.732 V
     - 0.551 V
     - 0.933 V
     - 0.901 V

The baseline oscillator, the same netlist with each trap shorted at equal current, runs under the 0.4 V at which the benches call an oscillator live (0.290 V peak at tt), so pn_gain_100k has no figure. The class-F3 side on the schematic core is -103.09 dBc/Hz at 100 kHz at 1638.5 MHz (baseline bench, same run). The row stays on the pending list with its best figure, -7.4 dB, from the first circuit.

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

A code chosen at one temperature does not keep every frequency of the band within VTUNE 0.3 to 1.3 V over -40 to 85 C, so the band search must run again when VTUNE nears either end of its range.

Behavioural model
-----------------

``model/gadrect_vco.va`` has the top cell's ports and is compiled by OpenVAF (``make model``). Phase is integrated on an internal node as the deviation from f_nom = 1.6 GHz, held at zero in the operating point, and the outputs are LOP - VLOB = A/2 cos θ and LON - VLOB = -A/2 cos θ, with θ = 2π f_nom t plus that deviation. The bank code is decoded by a smooth threshold on each bit at VDD/2 (tanh over 20 mV), which blends the eight codes' equations. Each code c has

   f = f_mid,c + f_span,c tanh((VTUNE - v_mid,c) / v_width,c) + pushing (VDD - vdd_nom)

and its own LO amplitude A_c. VDD draws idd, and IBIAS is a resistor r_ibias that sits at the bench level with 500 uA.

The model bench fits every parameter at its corner. Block runs of the whole circuit at VTUNE 0.3, 0.55, 1.05 and 1.3 V for every code give the four S-curve parameters of each code and its amplitude. Two runs at code 4 and VTUNE 0.55 V, with VDD 50 mV below and above the corner's, give the pushing. Every run is 50 nominal periods long, starts from a fixed differential kick and is measured over its last 20 cycles at the mixer's gates. The bench then runs the model and the transistors at VTUNE 0.8 V, a point that the fit never sees, for every code, and prints the largest frequency error (err_pct) and the band coverage of the fitted curves on a grid of 201 VTUNE points (cover_margin_mhz). The cards in ``model/cards/`` and the tuning table were fitted on the core of commit c4a2ded, which has since changed, and they are not the cards that the model_agreement row judges. Each CI run fits its own.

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

At tt, code 4 and VTUNE 0.8 V the class-F3 tank swings 0.746 V peak at 1564.26 MHz (extracted core). The baseline, with its traps shorted and only the 0.381 nH main inductors left, runs at 3607.53 MHz and swings 0.313 V peak (schematic core, as the baseline bench builds it). Both come from transients of ``make plots`` on the header and cells of the phase_noise run at tt in the CI run of commit 9468883.

Phase-noise estimate
--------------------

.. image:: plots/phase_noise_terms.png

At tt the tank loss leads at 1 MHz (-132.3 dBc/Hz) and the tail's baseband noise at 100 kHz (-111.2 dBc/Hz), followed by the tank loss (-112.3), each NMOS of the pair (-115.6) and the VTUNE feed (-115.7), and the estimate is -125.92 dBc/Hz at 1 MHz and -104.46 dBc/Hz at 100 kHz (phase_noise, extracted, CI run of commit 9468883). The reference device, whose noise reached the frequency through the tail gates and the varactor bias unfiltered and led every corner before the filters, is -145.0 dBc/Hz at 100 kHz behind them. Of that term, the tail path alone carries 25%, the varactor path 4% and the unfiltered path through VREF and the off bank drains 14% at 100 kHz, and the parts partly cancel. The filter resistors add -117.0 (tail gates) and -124.2 dBc/Hz (varactor bias) at 100 kHz. The estimate assumes a noiseless bench current, and the pin table gives the noise that the IBIAS pin may carry. The baseline has no estimate on this netlist, because it runs under the liveness floor.

Layout
------

.. image:: ../layout/vco_core.png

The core is 148.6 by 560.6 um (83303 um²), with an LVS match of 173 devices and 11 ports and 4608 fF of extracted wiring (vco_core, CI run of commit 9468883). The bias filters and the fast start take the 140 um below the tail. The extracted wiring capacitance of TP and TN totals 787.61 and 788.19 fF (``make tank-capacitance`` on that extraction). Magic's full rules report each of the 96 varactor fingers as an uncontacted tap (licon.16), which the kit's own cap_var_lvt cell shows as well, and the item stays on the pending list as a tool row. The kit's KLayout deck (release 2024.2.11_01.09, its FEOL, BEOL and off-grid groups) reports nothing on the GDS of commit 5b666f2, in one run outside CI. That deck has no rule for the implants' enclosure of diffusion and tap (nsd.5a, psd.5a); a KLayout script of those two rules, also run once outside CI, finds them met on the same GDS.
