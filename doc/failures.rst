Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that is now in the netlist or bench.

First core did not oscillate at tt
----------------------------------
The first core mirrored 500 uA through an nfet_01v8 of W 20 um and L 1 um (25 uA/um), which needed 1.04 V of gate drive, and used nfet_01v8 and pfet_01v8 pairs at L 0.15 um. The tail sat at 81 mV, the core drew 1.7 mA and the loop gain stayed below one. The mirror was made three times wider (8 uA/um) and the pairs moved to the low-threshold flavours.

Dead at ss_cold with the standard PMOS
--------------------------------------
The pfet_01v8 needs 1.08 V of gate drive at 5 uA/um at ss and -40 C, so with the NMOS pair the stack did not fit in 1.62 V and the core drew 0.8 mA without oscillating. The PMOS pair is pfet_01v8_lvt at L 0.35 um (0.77 V at the same density) and the NMOS pair nfet_01v8_lvt.

Tuning range too narrow
-----------------------
The first bank (0.33 pF a side for the LSB) spanned 1485 to 1719 MHz at tt, a capacitance ratio near 1.34, short of the 1.65 that the trap's rising L_eff calls for. The LSB went to 0.45 pF, the varactor to 16 units behind 2.9 pF couplers, and the fixed capacitor was cut to keep mid code near 1.6 GHz.

Small swing at ss_hot, code 7
-----------------------------
With a 3.5 mA tail, code 7 at VTUNE 0.3 V reached only 0.42 V differential peak at ss_hot, barely above the 0.4 V liveness floor of every bench. The tail ratio went from 7:1 to 8:1 (4 mA), which gives 0.51 V there.

Bank switch gates above the supply
----------------------------------
With each bank bit wired straight to its switch gate, the MSB switch's overlap capacitance lifted the gate 10 to 40 mV above VDD and its drains swung 30 mV below ground, so the gate-drain voltage reached 2.00 V at ff_cold. Each gate is now fed from a res_high_po divider at 0.95 of the bit level with a MIM to VSS, which keeps every terminal pair of the core below 1.98 V.

Subcircuit parameter lost in command benches
--------------------------------------------
ind_q8 first computed its reactance with a ``.param`` inside the subcircuit. Decks that ngspice read by ``.include`` took that line for a formal parameter and failed with a parameter mismatch. The loss resistors now take the expression directly.

Floating bank drains in the noise runs
--------------------------------------
The first cycle-noise runs held only TP, TN and the tail. The bank drains then floated on their 20 kohm bias resistors, and the probes of the off switches read resistor noise rising with frequency, which the flicker subtraction could not handle. The bank drains are now held too, and the flicker part is taken against the flat density at 10 MHz.

LO switches never turned on at 1.62 V
-------------------------------------
A DC-coupled CML output cannot rise above VDD while the mixer's switch sources sit at 0.9 V, so at ss_cold the switches saw at most 0.72 V of gate drive against a threshold near 0.7 V and never turned on, while a swing figure still passed. The outputs are now AC-coupled through MIMs and biased from VLOB, the mixer's own source level plus one threshold.

Buffer drains above the supply
------------------------------
Gate feedthrough through the output coupling lifted the drain of the off side about 2 mV above VDD, which is past 1.98 V at ff_cold. A 50 uA sink from NBIAS on each drain holds it about 20 mV below VDD.

Buffer tail at a third of its current
-------------------------------------
The buffer was sized against a 500 uA reference of W 20 um, while the core's reference had grown to W 60 um. At the core's lower current density the 4:1 tail drew 0.59 mA instead of 2 mA, and the mixer switches reached only 303 ohm on at tt. The buffer's tail, sinks and keepers now take the reference's own width and length.

Ringing in the ISF interpolation
--------------------------------
At ss_cold the oscillation was still drifting when the calibration run measured its period, so the 32 kick phases fell in close pairs. The least-squares Fourier fit with the most harmonics the samples allow then rang to values near 13 between the pairs and gave -104 dBc/Hz at 1 MHz. The fit now keeps to eight harmonics and the kicks start 160 cycles after the operating point, which gives -121.2 dBc/Hz from the same kind of run.

Tail noise upconverted more than in the baseline
------------------------------------------------
The first estimate of the 100 kHz gain over the baseline is -7.4 dB at tt, against the specification's 4 dB. The class-F3 oscillator converts tail current to frequency at 7.1 MHz/mA, the baseline at 2.4 MHz/mA, and the tail current's flicker sets the class-F3 figure at 100 kHz. This is the first of the three recorded attempts on that row; the row stays on the pending list.
