Bank code steps
===============

A synthesizer's band search moves the bank code every few microseconds, so the frequency must reach the new code's value soon after a change. A bit that turns off lifts both of its drains to VREF through the bank capacitors, and any charge that reaches a filtered node (TAIL_GATE or VAR_BIAS) stays there for the filter's time constant, which is milliseconds. The bank inverters therefore sit on the unfiltered VREF. The code-step bench measures the frequency error that remains 1 us after a change, against an aim of 0.5 MHz.

Testbench
---------

``make code-step`` runs ``benches/code_step.py`` through ``signoff sim`` on ``benches/bias.toml`` at tt and ss_hot, on the whole circuit (``cells/gadrect_vco.spice`` with ``benches/mixer_lo_load.spice``, as in the top bench) and the schematic core with the varactor fingers of each side folded into one instance with m=48. Supply, bench current and VTUNE (0.8 V through 1 kohm) are DC, so each run starts from its operating point. The timer is held at zero in that operating point by an initial condition, so the fast start runs as after a supply step and the filtered nodes take their values while the oscillator starts. A 1.5 pC differential kick starts the oscillation, and the tank noise sources are left out so that the runs are repeatable. The maximum step is a fiftieth of a period (12.5 ps), and every run lasts 4 us on one ngspice thread.

Each change is its own run. The bit pin's source steps at 1.5 us with a 1 ns edge behind the pin's 1 kohm. The changes are B0 from 0 to 1 (code 4 to 5), B0 from 1 to 0 (code 5 to 4) and B2 from 1 to 0 (code 4 to 0).

The filters settle over milliseconds, which no transient of the oscillator can reach, so the final frequency of each code comes from a run in which a source holds START high. Both filters then stay bypassed, and TAIL_GATE and VAR_BIAS sit at the mean of NBIAS and VREF, which is where the filters settle, less the leakage drop that the bias start bench prints. The final frequency is the mean over the last 200 cycles of that run, which end at 4 us, and its drift from 1.5 us to the end is listed to show that it has settled.

The error 1 us after a change is the mean frequency over the 64 cycles centred on that moment, less the new code's final frequency. The error at the end uses the last 200 cycles of the run. The error 100 ns before the change, against the old code's final frequency, is what the start-up left behind and is in the later errors too. Each node error is the mean of TAIL_GATE or VAR_BIAS over 40 ns, less the same mean in the final run of the code that the pins hold at that moment.

Results
-------

Every figure in this section comes from the run of ``make code-step`` at commit a37377c, on the schematic with folded varactor fingers. CPU time: 734 s at tt, 712 s at ss_hot.

Final frequency of each code, with START held high:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - final frequency
     - drift from 1.5 us to the end
   * - tt
     - 0
     - 1783.237 MHz
     - -0.2 kHz
   * - tt
     - 4
     - 1637.346 MHz
     - 0.0 kHz
   * - tt
     - 5
     - 1598.166 MHz
     - 0.1 kHz
   * - ss_hot
     - 0
     - 1710.740 MHz
     - -0.1 kHz
   * - ss_hot
     - 4
     - 1562.473 MHz
     - -0.3 kHz
   * - ss_hot
     - 5
     - 1522.628 MHz
     - 0.2 kHz

Frequency error of each change against the final frequencies:

.. list-table::
   :header-rows: 1

   * - corner
     - change
     - codes
     - 100 ns before, MHz
     - 1 us after, MHz
     - at the end, MHz
   * - tt
     - B0 0 to 1
     - 4 to 5
     - -0.095
     - -0.087
     - -0.097
   * - tt
     - B0 1 to 0
     - 5 to 4
     - -0.084
     - -0.109
     - -0.120
   * - tt
     - B2 1 to 0
     - 4 to 0
     - -0.095
     - -0.114
     - -0.129
   * - ss_hot
     - B0 0 to 1
     - 4 to 5
     - -0.027
     - 0.051
     - 0.094
   * - ss_hot
     - B0 1 to 0
     - 5 to 4
     - 0.002
     - -0.021
     - -0.039
   * - ss_hot
     - B2 1 to 0
     - 4 to 0
     - -0.027
     - -0.368
     - -0.655

Error of each filtered node against the final run of the code that the pins hold, 100 ns before the change, 1 us after it and at the end of the run:

.. list-table::
   :header-rows: 1

   * - corner
     - change
     - TAIL_GATE before
     - TAIL_GATE 1 us after
     - TAIL_GATE at the end
     - VAR_BIAS before
     - VAR_BIAS 1 us after
     - VAR_BIAS at the end
   * - tt
     - B0 0 to 1
     - 0.45 mV
     - 0.42 mV
     - 0.49 mV
     - 0.26 mV
     - 0.37 mV
     - 0.35 mV
   * - tt
     - B0 1 to 0
     - 0.45 mV
     - 0.59 mV
     - 0.67 mV
     - 0.27 mV
     - 0.12 mV
     - 0.10 mV
   * - tt
     - B2 1 to 0
     - 0.45 mV
     - 0.74 mV
     - 0.83 mV
     - 0.26 mV
     - -0.32 mV
     - -0.35 mV
   * - ss_hot
     - B0 0 to 1
     - 2.34 mV
     - 4.36 mV
     - 7.98 mV
     - -0.01 mV
     - -0.51 mV
     - -1.38 mV
   * - ss_hot
     - B0 1 to 0
     - 2.22 mV
     - 5.23 mV
     - 8.85 mV
     - 0.05 mV
     - -0.68 mV
     - -1.59 mV
   * - ss_hot
     - B2 1 to 0
     - 2.34 mV
     - 6.63 mV
     - 11.17 mV
     - -0.01 mV
     - -1.45 mV
     - -2.77 mV

The error after each change, a mean over 32 cycles every 20 ns, with the aim shaded and the scale cut at 2 MHz:

.. image:: plots/code_step.png

Changes that miss the aim, or leave the band of the aim later in the run, and failed measurements:

- B2 1 to 0 at ss_hot, within the aim 1 us after the change but -0.655 MHz at the end of the run
