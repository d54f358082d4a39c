Phase noise under mismatch
==========================

Mismatch between the two halves of a cross pair makes the ISF less symmetric, so more of each pair device's flicker noise is upconverted. The phase-noise estimate is therefore run on eight mismatch samples at tt as well as on the nominal circuit. The run is outside CI.

Method
------

Each sample is one complete phase_noise bench (ISFs, cycle noise and slow-source sensitivities) under the kit's tt_mm models, which give every MOS, MIM and poly resistor its own local draw. signoff sets one fixed seed for a sample (1 to 8) in the header that every ngspice run of that sample includes. The core is the first block that the top cell expands, and no run adds or removes a device ahead of it, so the core's devices draw the same values in the ISF, noise and sensitivity runs of a sample. The noise runs take the tank out, which shifts the draws of the buffer and the mixer load there. Neither is probed, and the tank nodes are held in those runs.

``make mismatch`` runs the samples and the nominal point one at a time and prints the table below::

    signoff sim -j 1 --out build/mismatch signoff/gadrect_vco.toml phase_noise --corner tt --samples 8
    python3 tools/mismatch_report.py build/mismatch

The pair flicker column is the power sum of the four pair devices' flicker terms at 100 kHz, the part that pair mismatch moves first.

Results
-------

The run below is ``make mismatch`` at commit b3034cc, on the schematic core with the lead and the estimated drawn resistance (0.3 ohm a side). Every figure is an estimate.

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
     - 1580.4 MHz
     - -120.63 dBc/Hz
     - -97.34 dBc/Hz
     - VREF, -101.4 dBc/Hz
     - -117.5 dBc/Hz
     - 920 s
   * - sample 1
     - 1577.5 MHz
     - -120.67
     - -97.35
     - VREF, -101.5
     - -117.6
     - 739 s
   * - sample 2
     - 1578.8 MHz
     - -120.62
     - -97.32
     - VREF, -101.4
     - -117.5
     - 938 s
   * - sample 3
     - 1577.7 MHz
     - -120.63
     - -97.34
     - VREF, -101.4
     - -117.5
     - 896 s
   * - sample 4
     - 1577.1 MHz
     - -120.63
     - -97.38
     - VREF, -101.4
     - -117.5
     - 902 s
   * - sample 5
     - 1577.6 MHz
     - -120.64
     - -97.38
     - VREF, -101.4
     - -117.5
     - 861 s
   * - sample 6
     - 1576.7 MHz
     - -120.59
     - -97.32
     - VREF, -101.3
     - -117.5
     - 893 s
   * - sample 7
     - 1577.5 MHz
     - -120.61
     - -97.32
     - VREF, -101.3
     - -117.5
     - 893 s
   * - sample 8
     - 1578.0 MHz
     - -120.57
     - -97.25
     - VREF, -101.3
     - -117.6
     - 902 s

Over the eight samples the 1 MHz estimate is worst at -120.57 dBc/Hz (sample 8), with a mean of -120.62 and a spread of 0.10 dB (sigma 0.03 dB). At 100 kHz it is worst at -97.25 dBc/Hz, a spread of 0.13 dB. The pairs' flicker moves by 0.07 dB at most. The pair devices are wide (160 um and 300 um) and their threshold mismatch is near 1 mV, so the added asymmetry is small against the asymmetry that the complementary pair already has. Mismatch does not threaten pn_1m, whose limit is -115 dBc/Hz, and it does not change which terms dominate at 100 kHz (VREF and the tail current).

Every sample lands 1.6 to 3.7 MHz below the nominal carrier. The spread among the samples is 2.1 MHz, so most of the offset is common to the samples and comes from the kit's tt_mm section against its tt section, not from the draws.

The whole run took 7,956 CPU-seconds (1 h 19 min of wall time at two ngspice runs at once).
