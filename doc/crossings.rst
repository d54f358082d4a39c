Crossing corners
================

The locked corners pair slow transistors with a low supply and high passives, and fast transistors with a high supply and low passives. The crossing runs take each block's shortest bench to the four combinations that the locked corners leave out. They run outside CI from ``crossings/gadrect_vco.toml``, which includes the sign-off configuration and with it the locked limits, and adds these corners:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - VDD
     - temperature
     - resistors and capacitors
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - -40 C
     - high

The passives crossings are taken at the supply and temperature of the locked corner with the same transistors, so ss_rc_low differs from ss_cold only in its resistors and capacitors, and ff_rc_high from ff_cold. The core is judged by ``core_dc`` (small-signal loop gain at the corner's VDD less 50 mV) and by ``top`` (start-up from the supply step, frequency, LO swing, supply current and the largest MOS terminal voltage), the buffer by ``lo_buffer_block``. Rows that the locked file holds at tt only (main_tt, supply_current) are printed at the crossings but judge nothing there. The start-up mismatch samples are left out.

``make crossings`` runs them, two decks at a time::

    signoff sim -j 2 --out build/crossings crossings/gadrect_vco.toml core_dc top lo_buffer_block \
      --corner ff_hot_1v62,ss_cold_1v98,ss_rc_low,ff_rc_high --samples 0

Results
-------

These figures come from one ``make crossings`` run at commit b3034cc, on the schematic with the lead resistance and the estimated drawn resistance (0.3 ohm a side). The run took 177 CPU-seconds for its twelve decks (about 40 s of analysis for each top run, under 1 s for each core_dc run).

.. list-table::
   :header-rows: 1

   * - figure (row)
     - limit
     - ff_hot_1v62
     - ss_cold_1v98
     - ss_rc_low
     - ff_rc_high
   * - loop gain at VDD less 50 mV (loop_gain)
     - at least 2
     - 2.25
     - 2.91
     - 2.78
     - 2.64
   * - start-up t90 (startup)
     - at most 300 ns
     - 33.4
     - 32.5
     - 32.4
     - 29.8
   * - LO swing, core and buffer (lo_swing)
     - at least 600 mVpp
     - 1157
     - 1672
     - 1334
     - 1565
   * - largest MOS terminal voltage (device_voltage)
     - at most 1.98 V
     - 1.621
     - 1.9797
     - 1.640
     - 1.9795
   * - LO frequency, mid code, VTUNE 0.8 V
     - tt only
     - 1636.1
     - 1521.8
     - 1689.7
     - 1494.0
   * - supply current, core and buffer
     - tt only
     - 6.64 mA
     - 6.67 mA
     - 6.54 mA
     - 6.72 mA
   * - buffer block swing, lo_buffer_block bench
     - at least 600 mVpp
     - 1278
     - 1670
     - 1300
     - 1620
   * - mixer switch on-resistance, buffer block
     - at most 200 ohm
     - 159
     - 72
     - 95
     - 67
   * - mixer switch off-resistance, buffer block
     - at least 10 kohm
     - 7.6 M
     - 5.5 M
     - 6.2 M
     - 14.3 M

Every block works at every crossing, and every row that the locked file holds at all corners is met there. The loop gain is lowest at ff_hot_1v62 (2.25), where the hot pair's lower transconductance outweighs the fast process. At ss_rc_low the core draws 2.64 mA at 1.57 V against 3.91 mA at ff_hot_1v62, because the tail mirror's output sits in triode at the low supply with the tank pins at 0.87 V, but the ss pairs with a lower load conductance still give 2.78.

Two figures lie at the edge of their limits:

- The largest MOS terminal voltage at ss_cold_1v98 and ff_rc_high (1.9797 and 1.9795 V) is the static gate of a bank inverter at the supply itself, as at ff_cold. It holds at every supply of the specification and leaves no margin.
- The mixer switch on-resistance in the buffer block bench at ff_hot_1v62 is 159 ohm against the 200 ohm of lo_switch_on, the highest of any corner, because the hot switches have less gate drive at 1.62 V.

The mid-code frequency leaves 1550 to 1650 MHz at three crossings (1521.8, 1689.7 and 1494.0 MHz). The main_tt row judges it at tt only, and the tuning bench, which was not run at the crossings, decides whether another code reaches the band there. The capacitance corner alone moves mid code by about 100 MHz (ss_rc_low against ss_cold_1v98), so the crossings of the passives need the same coverage check as the locked corners before they can be called covered.
