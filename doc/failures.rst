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

Code 7 dead at ss_hot once the path resistance was in
-----------------------------------------------------
With the leads' 0.41 ohm and the drawn estimate of 0.3 ohm a side, code 7 at VTUNE 0.3 V reached only 0.388 V peak at ss_hot on the first circuit, under the 0.4 V liveness floor, so the tuning bench gave no figure there (tuning at ss_hot, schematic, and the trap-ratio sweep at k of 1.4 to 1.6). The tail went from 8:1 to 10:1 and the bank switches of bits 0 and 1 were doubled and that of bit 2 made 1.5 times as wide, which gave 0.419 V in the schematic run of the re-balanced core. On the extracted core a matched 9:1 mirror gave 0.376 V (tuning at ss_hot, extracted), so the drawn core has 10:1.

A long reference lowered the mirror ratio
-----------------------------------------
A reference of L 6 to 8 um against a tail of L 2 um, chosen for lower flicker, set the ratio by W/L across two lengths. The real ratio came out about 12% below the drawn one, the reference needed a slower charge of up to 50 pF of gate (VREF settled within 10 mV only after 129.6 ns at ss_hot), and the layout could not place the reference in the middle of the tail's rows. The reference is back at the tail's finger and length, and the ratio is set by finger count.

A larger L_eff or tail current moves the K_tail zero
----------------------------------------------------
K_tail follows the amplitude as well as the trap ratio. L_eff raised by 20% gave 5.78 MHz/mA at k = 1.4 and an 11:1 tail 3.99 MHz/mA, against 0.54 for the first core at that ratio, so the zero moves below k = 1.3, where Z(f0) and the loop gain fall again. The loop gain, the ss_hot code-7 swing and K_tail cannot all be met by the trap ratio, L_eff and tail current alone (``make ksweep``, schematic).

Bank switches widened past the band
-----------------------------------
The wider switches added drain capacitance, so the top of the band at ss_hot fell short of 1650 MHz by 3.72 MHz. A larger LSB (15.4 um squares) and less fixed capacitance first overshot to a gap of 0.27 MHz at the bottom of the band at ff_cold. The fixed MIM was then set to centre the band between those two corners (tuning at the four corners, schematic).

Baseline tank below the liveness floor at k = 1.4
-------------------------------------------------
With the trap shorted, the baseline tank keeps only the two main inductors of 0.381 nH at k = 1.4 and oscillates at 0.239 V peak at tt, under the 0.4 V floor that every frequency and sensitivity measurement applies. The baseline bench therefore stops without a figure and the second attempt on the 100 kHz row produced none. The row stays on the pending list.

Extracted wiring pulled the carrier down
----------------------------------------
The first drawn core added about 0.79 pF on TP and 0.89 pF on TN to ground and 0.14 pF between them, mostly the met5 trunks over the MIM columns. The small-signal f0 at tt fell from 1550.2 to 1475.0 MHz and the top bench read 1501.0 MHz, under the 1550 MHz floor of main_tt (core_dc and top at tt, extracted). The fixed MIM went from 30 by 18.36 um to 30 by 10.2 um, which puts the extracted core's f0 where the schematic's was (core_dc at tt, extracted, 1552.5 MHz).

Reference resistor shorter than Magic draws
-------------------------------------------
XRVREF had a body of 0.5 um. Magic trims each head, so the drawn body must be 0.51 um to pass P+poly.1a, and LVS then saw a 2% mismatch. The schematic now gives 0.51 um.

Varactor multiplier not counted by LVS
--------------------------------------
The varactors were written with the kit's vm=16. The sign-off LVS sizes cap_var_lvt from w and m only, so it compared one finger of W 10 um against 16 drawn fingers. Written with m=16 instead, the varactor matched in LVS but its model stopped every transient of the whole circuit with "out of range for cosh", in the first Newton step from a zero operating point. Each varactor is now 16 repeated instances of one finger, which LVS merges. Once the benches set a nodeset on the varactor gates and VREF, m=16 ran as well, and the benches now fold the fingers into one instance with m (see below).

Tail wider than the kit bins
----------------------------
A tail of W 1080 um in one instance (and the W 1200 um of the intermediate netlist) has no model bin in the slow corner's models, and ngspice stopped with "could not find a valid modelname". The tail is two instances of W 540 um, and the merged extraction splits any finger group over 1000 um the same way.

Extracted fingers slowed every bench tenfold
--------------------------------------------
Magic writes each finger as its own device, about 420 MOS in the core against 30 in the schematic, and the top bench at tt took 13 minutes of CPU on the extracted core. The rows now simulate Magic's netlist with parallel fingers merged into one device each (layout/merge_fingers.py), with every wiring capacitor kept.

Phase-noise bench stopped at ss_cold
------------------------------------
A current injected into the tail lowered the tail's cycle-averaged level at ss_cold (-14.8 ohm), because the larger swing pulls it down, and the bench rejected the negative figure. Only the gate and VREF resistances, which enter the terms, must now be positive; the tail node's figure is printed only.

Bit pin below ground at ff_cold on the extracted core
-----------------------------------------------------
On the extracted core the largest terminal-pair voltage at ff_cold is 1.9853 V, against 1.98 V, across the bulk and gate of the bit-0 inverter's PMOS (top at ff_cold, CI run of a4d2c79). The B0 line runs beside the tank in the drawn core and couples its ripple, which the bench's 1 kohm bit driver does not hold, so the pin swings a few millivolts below ground. On the intermediate schematic netlist the largest figure was 1.9798 V. Each inverter PMOS now has its body on its own source, VREF, in its own well, so the pin's ripple meets about 1 V instead of the supply. The largest figure at ff_cold is then 1.9661 V, from drain to body of a buffer PMOS (top at ff_cold, extracted, commit 587aeb1).

Top bench could not name the extracted pair
-------------------------------------------
The merged extraction named each device after its first finger (X12, X3 and so on), and those names changed with the layout. The top bench is a plain deck, so it could not save the pair's parameters and printed V3/V1 at mid code with no triode share. layout/merge_fingers.py now names every merged MOS and varactor after the schematic instance with the same model, nets and length, and stops on a group that fits none or on a name claimed twice. The deck saves vdsat and vth of xmn1 and xmp1 by their schematic paths. The triode share at mid code is 0.102 for the NMOS and 0.336 for the PMOS at tt, and 0.175 and 0.352 at ff_cold (top, extracted), with every other figure of the bench unchanged.

Thirty-two varactor fingers slowed every transient fourfold
-----------------------------------------------------------
With the MOS fingers merged, the varactor's 32 behavioural fingers still took most of the matrix load time, and a full CI run on the extracted core lasted over an hour (phase_noise about 18 minutes of CPU a transient). The simulated netlists now fold parallel cap_var_lvt fingers into one instance with m set to their count, which scales the model's charge, gate resistance and terminal capacitors alike. The whole circuit gives 1579.769 MHz with 32 fingers and 1579.774 MHz folded (300 ns scratch transients at tt on the extracted core of commit 59294f4), and the top bench at tt takes 58 s instead of 3.2 minutes.

Third attempt on the 100 kHz row: varactor bias raised
------------------------------------------------------
The tail current's pull on the frequency depends on where the varactor gates sit. Raising them by 0.2 V on the extracted core at tt brought K_tail from 5.3 to 2.6 MHz/mA, and moving the off bank drains by the same step changed nothing (300 ns transients with plus and minus 100 uA into the tail). XRREF went from 6.5 to 13 um, which lifts VREF from 1.03 to 1.21 V at tt. On the extracted core at tt (phase_noise, netlist of commit e152488) K_tail fell from 4.58 to 1.75 MHz/mA and the tail term at 100 kHz from -97.7 to -106.2 dBc/Hz, the VREF term moved from -101.3 to -103.7 dBc/Hz, the 100 kHz total from -95.5 to -99.3 dBc/Hz and pn_1m from -120.25 to -121.71 dBc/Hz. On the schematic core (baseline bench at tt) the class-F3 estimate is -97.11 dBc/Hz at 100 kHz (tail -101.7, VREF -101.9 and each varactor gate -107.6 dBc/Hz), with its 1/f² floor at -120.65 dBc/Hz at 1 MHz. The baseline tank swings 0.251 V peak, under the liveness floor, so the row again has no figure. VREF's higher source resistance (1.17 kohm) slows its settling within 10 mV to 126 ns at tt and 173 ns at ss_hot (top, extracted), and the ss_cold loop gain falls from 2.19 to 2.04 (core_dc, extracted).

Wider varactor behind a larger coupler lost code 7
--------------------------------------------------
The first cut for the 10 MHz coverage margin used 24 varactor fingers a side behind 3.9 pF couplers, a 0.46 pF LSB and a 30 by 8.35 um fixed MIM. It gave a coverage margin of 14.8 MHz at ss_hot, but the code-7 swing at VTUNE 0.3 V fell from 0.458 to 0.430 V, under the 0.45 V limit (tuning at ss_hot, extracted). In the kit's model a cap_var_lvt finger of W 10 um and L 1 um has a Q near 5 in accumulation at 1.4 GHz and the high resistance corner, so at VTUNE 0.3 V the varactor carries a large share of the tank loss, and the larger coupler passed more of it to the tank. The varactor is now 48 fingers a side behind 2 pF couplers, which gives about the same span with less of the loss reaching the tank (0.464 V, same bench and corner).

Coupler joint between varactor rows
-----------------------------------
With 48 fingers the varactor is drawn in four rows of 12. The met2 joint from the coupler plates to the gate line, placed between the two middle rows, overlapped the via2 of the rows' gate pads, which are off the common grid (via2.1a and via2.2 in the KLayout deck). Moved level with the ground tap, it shorted the gate line to VSS through the tap's via stack on the rail, and LVS failed. The joint now sits above the tap.

Mid code on the band edge after the bias and coverage changes
-------------------------------------------------------------
The raised varactor bias moves VTUNE 0.8 V into the lower part of each code's range, and with the wider varactor the mid code landed at 1550.0 MHz at tt, on the edge of main_tt (top at tt, extracted). The band as a whole could not move, because the ss_hot top and the ff_cold bottom each had under 10 MHz to spare. The MSB is now four 14.5 um units and the LSB a 16.2 um unit, so the MSB is a fifth short of four LSB. Code 4 rose by 13.6 MHz to 1563.6 MHz, codes 0 and 7 stayed within 0.2 MHz, and the coverage margin is 11.96, 12.54, 12.14 and 10.4 MHz at tt, ss_hot, ss_cold and ff_cold (top and tuning, extracted, commit 1d6d826).

Bank plate paths took the loop gain under 2
-------------------------------------------
The metal and contacts from each bank MIM's bottom plate to its switch (2.6 to 4.0 ohm a side with 6 um switch fingers) were printed by the layout script but not simulated. Put in series with each switch in the merged extraction, they took the ss_cold loop gain from 2.046 to 1.995 and the ss_hot code-7 swing from 0.489 to 0.445 V (core_dc at ss_cold and tuning at ss_hot, extracted). The switches now have 12 um fingers, half as many, so the drain bands are twice as tall and half as long, which brings the paths to 1.7 to 2.9 ohm. With them simulated, the loop gain is 2.008 and the code-7 swing 0.458 V (same runs). Fingers of 18 um gained under 0.15 ohm more, because the plate vias and spines then dominate.

Short model-bench runs did not settle at the slow cold corner
-------------------------------------------------------------
The model bench first ran each transistor point for 40 nominal periods and measured the last 20 cycles of the LO. At ss_cold the LO envelope still fell by 2.02 to 3.98% over that window at codes 3 to 7, over the 2% that the liveness check allows, and the bench stopped (model bench at ss_cold, extracted, commit 690b581). A differential kick of 1.5 pC into the tank starts each run, and the envelope then overshoots its final value by about 10% and settles over some 30 cycles, at the tank as at the LO. The runs are now 50 nominal periods long, so the window starts 25 to 30 cycles after the kick, and every corner passes the check. The bench's CPU time rose from about 137 to 165 s a corner.

A quadratic model could not follow the varactor's curve
-------------------------------------------------------
The model first gave each code's frequency as a quadratic in VTUNE, least-squares fitted to the four block runs. It agreed with the transistors at VTUNE 0.8 V within 0.461, 0.466, 0.475 and 0.369% at tt, ss_hot, ss_cold and ff_cold (model bench, extracted, commit e8a9b7b), but the tuning curve is S-shaped: flat below 0.5 V, steepest near 0.95 V and flattening again towards 1.3 V. On a 50 mV grid of transistor runs at tt, code 4, the quadratic was 4.06 MHz low to 6.83 MHz high, and its Kvco rose in a straight line from 20 to 104 MHz/V while the circuit's rises from 5 to 129 MHz/V and falls to 48 MHz/V (make model-records at commit b1fc3d4). A synthesizer loop designed on that Kvco would be off by up to a factor of 2. Each code's frequency is now middle + span tanh((VTUNE - centre) / width), whose four parameters pass exactly through the four block runs. The same grid then shows errors of -0.23 to +1.35 MHz and a Kvco that follows the circuit's, and err_pct is 0.087, 0.033, 0.039 and 0.104% (model bench, extracted, commit c4a2ded).

Model operating point fell back to gmin and source stepping
-----------------------------------------------------------
The model held its phase node at zero in the operating point through analysis("static"). Every model run of the model bench still logged a singular matrix at that node and reached its operating point only after gmin and source stepping had failed, because ngspice's transient operating point does not report itself as static to an OSDI model (model bench, all corners, commit c4a2ded). The frequencies were right, but the start rested on a fallback. The model now tells the operating point by the time ($abstime at zero), and its runs log no singular matrix. err_pct at tt stayed 0.087% (model bench at tt, extracted, commit ac40bed).

Pair drain bands floated on met4
--------------------------------
In the first drawn core the met4 drain bands of both pairs ended 0.3 um short of their trunk blocks. LVS passed, because the drain strips also touch the met1 gate bars of the cross-coupled pair, so the tank current reached the pairs through those bars, about 3.4 ohm (NMOS) and 4.9 ohm (PMOS) a side by hand count, while the extracted rows simulated 0.33 ohm. Each band now joins its trunk block on met4, and a test on the GDS follows every drain strip's own via stack to its trunk without met1. The layout fault that dropped the vias under one drain band could no longer be caught once the bands joined, because the gate bar still joins the strips, so it was replaced by a fault with no second path (the via4 array of one varactor coupler unit).

Drawn resistance as one figure a side
-------------------------------------
The layout script first wrote the largest pin-to-device resistance of each side (0.33 ohm on the NMOS drains, 0.41 ohm on the TN strap of the fixed MIM) and the top cell put it in series with the whole side, at the tt values of the kit's Magic technology file and without contacts. It charged every device of a side with the worst path, including the tank capacitors, whose current is about Q times the pair's, and it gave no corner its own resistance. The side is now a resistor tree with contacts and the kit's corner values inside the merged core. The pair branches grew to 1.22 to 1.75 ohm at tt, mostly diffusion contacts, but they carry only the pair's own current, and the ss_cold loop gain at 1.57 V rose from 2.008 to 2.123 (core_dc at ss_cold, extracted, release run of commit c38da8b and CI run of commit 12edfae).

Fixed MIM strap and bias capacitors on one side each
----------------------------------------------------
The fixed MIM sat in the TP column, and its TN plate crossed the core on a met4 strap over the rails, about 40 fF more on TN by area estimate. The first cut of the two anti-parallel halves brought the totals within 0.1%, but the parts still differed, because both tail capacitor units sat under the TP trunk and both VREF capacitor units under the TN trunk (TP to tail 124.4 against 42.5 fF on TN, TN to VREF 95.7 against 13.8 fF on TP, make tank-capacitance). Each column now holds one unit of each, which gives 83.06 and 83.08 fF to the tail and 55.18 fF to VREF on each side, and TP and TN totals of 779.60 and 780.39 fF (make tank-capacitance on the extraction of commit 12edfae).

Tap ring ends over the tap rows' contacts
-----------------------------------------
The first closed tap rings round the pairs put contacts in their end strips along the whole height, where they overlapped the contacts of the tap rows, and Magic's DRC reported licon.1 to licon.3, ct.1, ct.1_a and ct.2 at the ring corners. The end strips now take contacts only between the rows.

Tree nodes hid the tank devices from the benches
------------------------------------------------
With the tree in the merged core, each pair device sits on a branch node (tp_nmos, tn_ngate and so on) instead of TP or TN, and the tuning bench stopped because no device of vco_core fitted its roles. Roles are now matched with nets joined by the tree's resistors counted as the pin they hang from, and a noise probe sits on the device's own branch.

Reference noise counted up to three times
-----------------------------------------
The estimate read the tail term from a probe that also carried the mirrored reference noise (NBIAS was not held), the VREF term from the reference device and lifting resistor through a sensitivity that included the tail path, and each varactor gate term as 4kT/R over a resistance that included VREF's source. One source was so added as up to three independent powers. Each physical source now has one term, from a current injected across it in the running circuit, so its paths are summed before squaring, and NBIAS is held in the device-noise run. The paths of the reference device add rather than cancel. Less pair current raises the frequency (1.19 MHz/mA into the tail node), while a higher NBIAS both raises the tail current and lifts VREF (-91.5 MHz/V), and both lower the frequency. The reference device reads -37.2 MHz/mA, and its term at 100 kHz, -99.7 dBc/Hz, exceeds the old VREF (-104.0) and tail (-108.4) terms added as powers. pn_100k moved from -99.75 to -98.13 dBc/Hz and pn_1m from -121.86 to -121.76 dBc/Hz (phase_noise at tt on the extracted core of commit eb9031b, before and after the change).

Off devices read a small negative flicker part
----------------------------------------------
Once a negative flicker part failed the bench, the first run stopped on xmn1 at the phases where it is off, whose density at 100 kHz was 2.4e-30 A²/Hz below its density at 10 MHz, from noise that couples through the device's capacitances and rises with frequency. The off bank switches read the same way over the whole cycle. A shortfall of up to 1e-6 of the core's largest white density (5.5e-27 A²/Hz at tt) is now taken as zero, and a larger one still fails. The largest shortfall in that run was 9e-30 A²/Hz.

pn_1m margin at ff_cold after the reference noise was counted once
------------------------------------------------------------------
With one term for each source and the drawn tree, pn_1m at ff_cold came to -117.87 dBc/Hz, 2.87 dB under the -115 dBc/Hz limit, against the 3 dB the design keeps (phase_noise at ff_cold, extracted, commit 53e310e). The reference device is -118.7 dBc/Hz of it at 1 MHz. Its noise reaches the frequency mostly through VREF, which follows the diode voltage one for one and biases the varactor gates, so its sensitivity is close to Kvco times the diode's 1/gm (-82.8 MHz/mA). The reference and tail fingers were widened from 10 to 15 um at the same ratio, to raise the reference's gm and lower its flicker. The reference sits in moderate inversion at 500 uA, so its gm barely moved, and the term and pn_1m stayed within 0.2 dB (-117.89 dBc/Hz, phase_noise at ff_cold, extracted, commit dee36aa). The wider tail raised the ss_cold loop gain at 1.57 V from 2.123 to 2.211 (core_dc at ss_cold, extracted, commit dee36aa), but the model bench's transistor run at ss_cold then left its envelope moving 2.12% over the last 20 cycles, over the 2% of its liveness check (CI run of commit eda9ab4), so the fingers went back to 10 um. A VREF filter that reaches 1 MHz needs over 100 pF at VREF's 1 kohm, which would also slow VREF's settling further, so the margin stays open on the pending list.

Top bench could not read the pair terminals on the tree
-------------------------------------------------------
With the tree inside the merged core, the pair devices' terminals sit on branch nodes (tp_pgate and the like) that the top deck did not save, so top_post stopped on every corner and sample and the rows of the top bench gave no value (make signoff in the working tree of commit 53e310e). The deck now saves the eight pair branch nodes, which the schematic lacks and ngspice skips there.

Varactor expression overflow in the loop-gain decks
---------------------------------------------------
From a zero start the cap_var_lvt model's cosh overflowed in the first Newton step of the operating point, and ngspice went on to gmin stepping, which converged. The log check now fails a run on any error line, so core_dc and core_alone failed although their figures were sound (core_dc at ss_cold, extracted, commit dee36aa). Both decks now set the varactor gates and VREF to 1 V with .nodeset, as the top deck already did, and their logs are clean.

Core extraction refused by its own configuration
------------------------------------------------
Once signoff/vco_core.toml named the merged netlist as its extraction, ``signoff extract`` on that configuration first checked the existing merged file, which on a clean clone does not exist and after a schematic change is stale, and stopped. ``make extracted`` now extracts from layout/extract.toml, which names the layout and the schematic only.

Filter resistor chains with floating nodes
------------------------------------------
The first varactor bias filter was a chain of eight pfet_01v8 of L 20 um with their gates on VSS, and the tail filter a chain of two. In the supply-step transient the nodes between the devices ran to -2 to -11 V within a few nanoseconds and recovered only over microseconds, while the same chain driven by a 50 ns ramp stayed sane, so a fast step breaks the long-channel model on a node that has only the devices' own capacitance. Each filter is now one device, so every filter node carries a capacitor. The tail filter keeps its gate on VSS (L 19 um), and the varactor bias filter is a pfet_01v8_lvt with its gate on NBIAS, in weak inversion on the 0.4 V lift, which gives the resistance that the chain would have had.

Long pfet_01v8 at L 20 um fails at the slow corner
--------------------------------------------------
A pfet_01v8 of W 0.42 um and L 20 um stops every ss run at model check (negative Pclm in the bin at the top of the length range). The filter devices use L 19 um.

Varactor gates pumped through their bypass switches
---------------------------------------------------
With the gate resistor bypasses closed while the tank oscillates, each varactor gate swings about 0.35 V around its bias, and the switch's on-resistance follows that swing, so it rectifies about 4 uA out of each gate. The varactor bias settled 10 to 19 mV under VREF at the release and kept that error behind its filter (1.4 MHz at tt). A first try put the switch wells on VREF, where the gate peaks also forward the drain junctions. The switches now sit in a well on VDD and open first (EARLY, at a timer level near 0.5 V), and the varactor bias bypass from VREF stays closed about 200 ns longer (START, near 1.2 V) to put back the pumped charge. The varactor bias now ends within 1 mV of VREF at the release (schematic, folded varactor fingers, bias bench at tt, ss_hot, ss_cold and ff_cold).

Tail gate bypass open on slow ramps at ss_cold
----------------------------------------------
The first tail gate bypass was an nfet_01v8_lvt driven from VDD. At ss and -40 C its gate drive at VDD 1.5 V is about 0.7 V against a threshold near 0.7 V with body effect, so on 10 and 100 us supply ramps the tail gates followed NBIAS only through the 140 Mohm filter and stood 12 mV low at the release. The bypass is now a pfet_01v8_lvt with its gate pulled to VSS and its well on NBIAS, so its drive is the diode's own level, independent of VDD.

Fast start current-limited by the bench current
-----------------------------------------------
With 20 pF on the varactor bias, the fast start had to move about 38 pC from the IBIAS node, which the 500 uA bench current shares with the reference diode. VREF crept at 0.5 mV/ns and the varactor bias stood 25 mV short at a release near 380 ns. The filter capacitor went to 13.6 pF, the bypass from VREF to W 24 um, and the timer to 0.6 pF, which releases at 450 to 590 ns, and the top bench runs to 700 ns so that the release falls inside it.

Gate bypass enable above the supply
-----------------------------------
EARLY_B, which drives the gate resistor bypasses, runs the length of the core beside the varactor gate lines. On the extracted core it carried the tank swing and peaked at 1.999 V at ff_cold, over the 1.98 V device limit, at the drain of its own inverter. A 0.5 pF MIM to VDD alone brought it to 1.981 V. The switches' gates now hang on EARLY_G behind 20 kohm of res_high_po, so the swing that the long line picks up stays off the inverter, and the MIM holds the inverter's output on VDD (1.9793 V at ff_cold, extracted).

Tail gates late behind a PMOS bypass
------------------------------------
With the low-threshold PMOS bypass alone, the tail gates followed NBIAS only once NBIAS passed the PMOS threshold, so the oscillator started near 70 ns instead of 20 ns and t90 reached 139 to 155 ns on the extracted core. A precharge of the varactor bias from VDD through a follower was tried first and changed nothing. An nfet_01v8_lvt driven by START now conducts in parallel from the first nanoseconds, and VREF is fed through 0.3 kohm instead of 102 ohm so that the varactor bias draws less of the bench current while NBIAS settles. t90 is 38 to 118 ns at the four corners and at most 130 ns over the 32 mismatch samples (top, extracted).

Implant 5 nm short at the gate bypass switches
----------------------------------------------
The gate bypass switches XMSGP and XMSGN are centred between their resistor and the lines, which puts the origin of their row and well tap off the 5 nm grid. Each edge was snapped on its own, so on one side the psdm of the row and the nsdm of the tap enclosed the diffusion by 0.12 um instead of 0.125 um (nsd.5a and psd.5a in KLayout, two markers each). Magic reads the implants into its device types, so its DRC did not report it. A MOS row now snaps its origin, and a tap strip its corners, before any edge is drawn from them.
