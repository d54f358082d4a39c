Fast start of the filtered bias
===============================

The tail gates (TAIL_GATE) are fed from NBIAS through the long PMOS XMFT, and the varactor gates from VREF through XMFV onto VAR_BIAS, so both nodes sit behind poles far below 1 kHz. A fast start bypasses both filter resistors and the varactor-gate resistors while a timer is low. The timer is held at zero while the supply detector sees VDD under its threshold, and then ramps from a 1 uA current. EARLY falls first and opens the gate-resistor bypasses, and START falls later and releases the filters. The bias start bench checks that each filtered node is at its final value when START falls, and how long the frequency that the two nodes imply takes to settle after that.

Testbench
---------

``make bias-start`` runs ``benches/bias_start.py`` through ``signoff sim`` on ``benches/bias.toml``, a configuration on the schematic with the varactor fingers of each side folded into one instance with m=48 (``build/fold/``, written by ``tools/fold_cells.py``). The core runs alone. The bench current of 500 uA is drawn from VDD, as in the top bench, and is full 1 ns after time zero in every case, so the ramps exercise the detector and the timer and not the start of the current reference. B2 is driven from VDD through 1 kohm, B1 and B0 are low through 1 kohm, and VTUNE is 0.8 V through 1 kohm. TP and TN are held by sources at the tank's dc level for the VDD of each moment, so nothing oscillates and the tank level follows the supply on a ramp as it would at dc. The level comes from the core with its tank pins shorted, as the inductors short them at dc, on a supply ramp down from 0.1 V above the corner's VDD to zero in 200 us with START held high, so that the filters follow. It is tabulated every 20 mV and must match the operating point within 2 mV at the corner's VDD.

.. list-table::
   :header-rows: 1

   * - case
     - supply
     - corners
   * - step
     - 0 V to the corner's VDD in 1 ns
     - ss_cold, ff_cold; runs on at tt, ss_hot and ff_cold
   * - 10 us ramp
     - 0 V to VDD in 10 us
     - ss_cold, ff_cold
   * - 100 us ramp
     - 0 V to VDD in 100 us
     - ss_cold, ff_cold
   * - dip to 1.4 V
     - settled at VDD from the operating point, down to 1.4 V in 10 ns at 1 us, held for 1 us, back in 10 ns
     - ss_cold, ff_cold

VDD counts as up at its first crossing of 1.62 V at the core's pin, or of 99% of its final value where that is lower. The corners at 1.62 V take the lower level, because their source leaves about 1.619 V at the pin behind the 0.2 ohm source resistance. The release is the last fall of START through VDD/2. In the dip case the crossing and the release are both sought after the dip begins. Each node's error is taken against its own value in the operating point at the corner's VDD, at the release and 2 us after the crossing, and at the end of the run (10 us, 20 us, 108 us and 10 us for the four cases), which on a ramp includes the rest of the supply's rise. The implied frequency error is the sum of each node's error times its K, with its sign. K comes from ``benches/bias_gains.toml``, the values that the phase_noise bench measures on the extracted core.

.. list-table::
   :header-rows: 1

   * - corner
     - K at TAIL_GATE
     - K at VAR_BIAS
   * - tt
     - -120.68 MHz/V
     - -78.74 MHz/V
   * - ss_hot
     - -4.586 MHz/V
     - -99.11 MHz/V
   * - ss_cold
     - -227.9 MHz/V
     - -90.33 MHz/V
   * - ff_cold
     - -328.1 MHz/V
     - -56.45 MHz/V

The aims are an implied error under 0.5 MHz at the release and a release within 2 us of the crossing. An implied error of 0.5 MHz or more 2 us after the crossing is listed with the missed aims too. At tt, ss_hot and ff_cold the step case also runs on for five of the larger filter time constant at that corner, with at most 20000 steps. Each time constant is R·C at the corner, R being the filter device's channel resistance in the operating point (1/gds) and C the capacitance that the filter charges, read from a 1 MHz AC current probe at the node. The frequency settling is then the time from the crossing after which the implied error stays within 1 MHz and within 0.1 MHz. It is the circuit's own settling and can differ from the time constant, because the filter devices are nonlinear and the errors of the two nodes can cancel.

The leakage drop on each filtered node is NBIAS less TAIL_GATE and VREF less VAR_BIAS in the operating point, with ngspice's gmin lowered from 1e-12 to 1e-15 S so that only the kit's own leakage flows. The aim is under 2 mV at ss_hot and at the fast and hot crossing (ff, 1.62 V, 85 C, resistors and capacitors low). The transients keep the default gmin, which by itself moves a filtered node by up to 3.01 mV (VAR_BIAS at ss_cold). Their final values come from an operating point with the same gmin, so the errors are not moved by it.

Results
-------

Every figure in this section comes from the run of ``make bias-start`` at commit f2c09a3, on the schematic with folded varactor fingers. CPU time: 3 s at tt, 3 s at ss_hot, 21 s at ss_cold, 22 s at ff_cold, 1 s at ff_hot_1v62.

Start cases (crossing and release in us from time zero, errors against the final value, K times the error in parentheses):

.. list-table::
   :header-rows: 1

   * - corner
     - case
     - crossing
     - release
     - release after crossing
     - TAIL_GATE at release
     - VAR_BIAS at release
     - implied at release, MHz
     - TAIL_GATE at 2 us
     - VAR_BIAS at 2 us
     - implied at 2 us, MHz
     - implied at the end, MHz
   * - ss_cold
     - step
     - 0.001
     - 0.483
     - 0.482
     - -0.09 mV (0.02 MHz)
     - -3.66 mV (0.33 MHz)
     - 0.35
     - 0.06 mV (-0.01 MHz)
     - -3.36 mV (0.30 MHz)
     - 0.29
     - 0.29
   * - ss_cold
     - 10 us ramp
     - 9.900
     - 9.810
     - -0.090
     - 0.79 mV (-0.18 MHz)
     - -1.62 mV (0.15 MHz)
     - -0.03
     - 5.47 mV (-1.25 MHz)
     - 3.12 mV (-0.28 MHz)
     - -1.53
     - -1.53
   * - ss_cold
     - 100 us ramp
     - 98.998
     - 94.244
     - -4.754
     - 0.12 mV (-0.03 MHz)
     - -2.87 mV (0.26 MHz)
     - 0.23
     - 13.59 mV (-3.10 MHz)
     - 8.91 mV (-0.80 MHz)
     - -3.90
     - -3.89
   * - ss_cold
     - dip to 1.4 V
     - 2.019
     - 2.433
     - 0.413
     - 0.05 mV (-0.01 MHz)
     - -2.94 mV (0.27 MHz)
     - 0.25
     - 0.19 mV (-0.04 MHz)
     - -2.50 mV (0.23 MHz)
     - 0.18
     - 0.18
   * - ff_cold
     - step
     - 0.001
     - 0.471
     - 0.470
     - 0.42 mV (-0.14 MHz)
     - -0.96 mV (0.05 MHz)
     - -0.08
     - 0.77 mV (-0.25 MHz)
     - -0.71 mV (0.04 MHz)
     - -0.21
     - -0.21
   * - ff_cold
     - 10 us ramp
     - 8.187
     - 7.617
     - -0.570
     - 1.06 mV (-0.35 MHz)
     - 0.73 mV (-0.04 MHz)
     - -0.39
     - 23.35 mV (-7.66 MHz)
     - 68.83 mV (-3.89 MHz)
     - -11.55
     - -11.52
   * - ff_cold
     - 100 us ramp
     - 81.872
     - 73.340
     - -8.532
     - 0.48 mV (-0.16 MHz)
     - -0.71 mV (0.04 MHz)
     - -0.12
     - 23.51 mV (-7.71 MHz)
     - 28.02 mV (-1.58 MHz)
     - -9.30
     - -14.87
   * - ff_cold
     - dip to 1.4 V
     - 2.014
     - 2.421
     - 0.407
     - 0.46 mV (-0.15 MHz)
     - -0.77 mV (0.04 MHz)
     - -0.11
     - 0.80 mV (-0.26 MHz)
     - -0.46 mV (0.03 MHz)
     - -0.24
     - -0.24

Filter time constants at each corner, from the operating point:

.. list-table::
   :header-rows: 1

   * - corner
     - final VDD at the pin
     - crossing level
     - R of XMFT
     - C at TAIL_GATE
     - tau at TAIL_GATE
     - R of XMFV
     - C at VAR_BIAS
     - tau at VAR_BIAS
   * - tt
     - 1.7989 V
     - 1.6200 V
     - 53.5 Mohm
     - 14.95 pF
     - 0.8 ms
     - 44.4 Mohm
     - 22.75 pF
     - 1.01 ms
   * - ss_hot
     - 1.6190 V
     - 1.6028 V
     - 23.0 Mohm
     - 18.86 pF
     - 0.434 ms
     - 22.2 Mohm
     - 22.27 pF
     - 0.495 ms
   * - ss_cold
     - 1.6192 V
     - 1.6030 V
     - 140.8 Mohm
     - 20.82 pF
     - 2.93 ms
     - 2414.3 Mohm
     - 22.46 pF
     - 54.2 ms
   * - ff_cold
     - 1.9789 V
     - 1.6200 V
     - 495.5 Mohm
     - 14.86 pF
     - 7.36 ms
     - 282.0 Mohm
     - 23.28 pF
     - 6.57 ms
   * - ff_hot_1v62
     - 1.6189 V
     - 1.6027 V
     - 21.1 Mohm
     - 14.84 pF
     - 0.314 ms
     - 10.5 Mohm
     - 23.04 pF
     - 0.241 ms

Frequency settling of the step case (times from the crossing):

.. list-table::
   :header-rows: 1

   * - corner
     - run length
     - largest step
     - within 1 MHz
     - within 0.1 MHz
     - implied error at the end
   * - tt
     - 5.05 ms
     - 0.252 us
     - 0.23 us
     - 0.577 us
     - -0.0003 MHz
   * - ss_hot
     - 2.48 ms
     - 0.124 us
     - 0.265 us
     - 0.413 us
     - -0.0003 MHz
   * - ff_cold
     - 36.8 ms
     - 1.84 us
     - 0.224 us
     - 5.39e+03 us
     - -0.0013 MHz

Leakage drop on each filtered node in the operating point, with the drop at ngspice's default gmin for comparison:

.. list-table::
   :header-rows: 1

   * - corner
     - NBIAS less TAIL_GATE
     - VREF less VAR_BIAS
     - NBIAS less TAIL_GATE, gmin 1e-12
     - VREF less VAR_BIAS, gmin 1e-12
   * - tt
     - 0.6 uV
     - -0.4 uV
     - 43.6 uV
     - -104.8 uV
   * - ss_hot
     - 103.1 uV
     - -62.1 uV
     - 121.7 uV
     - -91.8 uV
   * - ss_cold
     - 0.1 uV
     - -3.2 uV
     - 117.5 uV
     - -3010.0 uV
   * - ff_cold
     - 0.4 uV
     - -0.9 uV
     - 395.4 uV
     - -927.2 uV
   * - ff_hot_1v62
     - 94.4 uV
     - -29.3 uV
     - 110.8 uV
     - -49.5 uV

Cases that miss an aim, release before the crossing or fail a measurement in this run:

- 10 us ramp at ss_cold (release 0.09 us before the crossing, error at 2 us)
- 100 us ramp at ss_cold (release 4.75 us before the crossing, error at 2 us)
- 10 us ramp at ff_cold (release 0.57 us before the crossing, error at 2 us)
- 100 us ramp at ff_cold (release 8.53 us before the crossing, error at 2 us)
