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

These figures come from one ``make crossings`` run at commit ed23622, on the extracted core with the drawn series resistance of each side, the bank's plate-to-switch paths and the lead resistance. Each top run took about 60 s of analysis and each core_dc run under 1 s.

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
     - 2.30
     - 2.80
     - 2.55
     - 2.76

   * - start-up t90 (startup)
     - at most 300 ns
     - 78.7
     - 38.4
     - 38.9
     - 76.5

   * - LO swing at the mixer's gates (lo_swing)
     - at least 600 mVpp
     - 1182
     - 1643
     - 1341
     - 1566

   * - largest MOS terminal voltage (device_voltage)
     - at most 1.98 V
     - 1.610
     - 1.969
     - 1.665
     - 1.970

   * - LO frequency, mid code, VTUNE 0.8 V
     - tt only
     - 1618.6
     - 1513.1
     - 1669.5
     - 1490.5

   * - supply current, core and buffer
     - tt only
     - 7.61 mA
     - 7.63 mA
     - 7.49 mA
     - 7.71 mA

   * - V3/V1 at mid code, diagnostic
     - none
     - 0.026
     - 0.027
     - 0.009
     - 0.026

   * - VREF within 10 mV of its final cycle mean after
     - 100 ns aim
     - 141.5 ns
     - 143.2 ns
     - 119.2 ns
     - 163.5 ns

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

Every block works at every crossing, and every row that the locked file holds at all corners is met there. The loop gain is lowest at ff_hot_1v62 (2.30), where the hot pair's lower transconductance outweighs the fast process, and every crossing is above the locked ss_cold corner (2.008). At ss_rc_low the core draws 2.94 mA at 1.57 V against 4.86 mA at ff_hot_1v62, because the tail mirror's output sits in triode at the low supply with the tank pins at 0.86 V, but the lower load conductance still gives 2.55.

Three figures lie near their limits:

- The largest MOS terminal voltage at ss_cold_1v98 and ff_rc_high (1.969 and 1.970 V) is the gate to source of the bit-2 inverter's NMOS, whose gate is the B2 pin held at the supply through the bench's 1 kohm driver. It leaves 10 mV.
- The mixer switch on-resistance in the buffer block bench at ff_hot_1v62 is 159 ohm against the 200 ohm of lo_switch_on, the highest of any corner, because the hot switches have less gate drive at 1.62 V.
- Start-up takes 78.7 and 76.5 ns at the fast crossings, against 32.5 to 52.9 ns at the locked corners (CI run of commit ed23622), still far under 300 ns.

VREF settles later than the 100 ns aim at every crossing, as at the locked corners (see the pending list). The mid-code frequency leaves 1550 to 1650 MHz at three crossings (1513.1, 1669.5 and 1490.5 MHz). The main_tt row judges it at tt only, and the tuning bench, which was not run at the crossings, decides whether another code reaches the band there. The passives alone move mid code by 159 MHz (ss_rc_low at 1669.5 MHz against the locked ss_cold at 1510.3 MHz), so the crossings of the passives need the same coverage check as the locked corners before they can be called covered. Coverage fails at fast transistors, 1.62 V and 85 C with high resistors and capacitors, where the top of the band is not reached. Because the crossing configuration includes the locked main_tt row, ``make crossings`` ends with a non-zero status on those three values.
