Phase noise under mismatch
==========================

Mismatch between the two halves of a cross pair makes the ISF less symmetric, so more of each pair device's flicker noise is upconverted. The phase-noise estimate is therefore run on eight mismatch samples at tt as well as on the nominal circuit. The run is outside CI.

Method
------

Each sample is one complete phase_noise bench (ISFs, cycle noise and slow-source sensitivities) under the kit's tt_mm models, which give every MOS, MIM and poly resistor its own local draw. signoff sets one fixed seed for a sample (1 to 8) in the header that every ngspice run of that sample includes. The core is the first block that the top cell expands, and no run adds or removes a device ahead of it, so the core's devices draw the same values in the ISF, noise and sensitivity runs of a sample. The noise runs take the tank out, which shifts the draws of the buffer and the mixer load there. Neither is probed, and the tank nodes are held in those runs.

``make mismatch`` runs the samples and the nominal point one at a time and prints the table below. The run recorded here took three at a time, with ``-j 3`` in place of ``-j 1``::

    signoff sim -j 1 --out build/mismatch signoff/gadrect_vco.toml phase_noise --corner tt --samples 8
    python3 tools/mismatch_report.py build/mismatch

The pair flicker column is the power sum of the four pair devices' flicker terms at 100 kHz, the part that pair mismatch moves first.

Results
-------

The run below is the mismatch run at commit ed23622, on the extracted core with the drawn series resistance of each side, the bank's plate-to-switch paths and the lead resistance. Every figure is an estimate, in dBc/Hz.

.. list-table::
   :header-rows: 1

   * - run
     - carrier
     - pn at 1 MHz
     - pn at 100 kHz
     - largest term at 100 kHz
     - pair flicker at 100 kHz
     - CPU
   * - nominal (tt)
     - 1564.7 MHz
     - -121.86
     - -99.75
     - VREF, -104.0
     - -115.8
     - 1223 s

   * - sample 1
     - 1561.5 MHz
     - -121.87
     - -99.78
     - VREF, -104.0
     - -115.9
     - 1211 s

   * - sample 2
     - 1561.9 MHz
     - -121.88
     - -99.76
     - VREF, -104.0
     - -115.9
     - 1234 s

   * - sample 3
     - 1561.9 MHz
     - -121.89
     - -99.83
     - VREF, -104.0
     - -115.9
     - 1368 s

   * - sample 4
     - 1561.8 MHz
     - -121.88
     - -99.79
     - VREF, -104.0
     - -115.9
     - 1375 s

   * - sample 5
     - 1563.6 MHz
     - -121.86
     - -99.74
     - VREF, -104.0
     - -115.9
     - 1376 s

   * - sample 6
     - 1563.5 MHz
     - -121.83
     - -99.72
     - VREF, -103.9
     - -115.9
     - 1342 s

   * - sample 7
     - 1571.0 MHz
     - -121.94
     - -99.89
     - VREF, -104.1
     - -115.8
     - 1351 s

   * - sample 8
     - 1563.5 MHz
     - -121.86
     - -99.65
     - VREF, -103.9
     - -116.0
     - 1341 s

Over the eight samples the 1 MHz estimate is worst at -121.83 dBc/Hz (sample 6), with a mean of -121.88 and a spread of 0.11 dB (sigma 0.03 dB). At 100 kHz it is worst at -99.65 dBc/Hz (sample 8), a spread of 0.24 dB. The pairs' flicker moves by 0.14 dB at most. The pair devices are wide (160 um and 300 um) and their threshold mismatch is near 1 mV, so the added asymmetry is small against the asymmetry that the complementary pair already has. Mismatch does not threaten pn_1m, whose limit is -115 dBc/Hz, and it does not change which term dominates at 100 kHz (VREF).

Every sample but one lands 1.1 to 3.2 MHz below the nominal carrier, and sample 7 lands 6.3 MHz above it. The frequency spread among the samples (9.5 MHz) is small against the 25 MHz by which neighbouring codes overlap at tt.

The whole run took 11,821 CPU-seconds (40 minutes of wall time at three phase_noise runs at once, six ngspice).
