Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it by hand. A second review of the plan added three cases (R2-1 to R2-3), a review of the first whole circuit eight more (R3-1 to R3-8), a review of the behavioural model, once its frequency had become an S-curve in VTUNE instead of the planned quadratic, four more (R4-1 to R4-4), a review of the drawn and extracted core and of the plan revised after it fourteen more (R5-1 to R5-10, R6-1 to R6-4), a review of the corrected core and of the bias filters planned for it seventeen more (R7-1 to R7-12, R8-1 to R8-5), and a review of the documents one more (R8-6). R5-7, R5-8, R5-10, R6-4, R7-4, R7-5 and R7-6 are not built yet and stand on the pending list ``signoff/pending``, and R8-6 stands there under varactor_bias. Each row gives the failing case, its severity, the fix and the test or run that covers it, with that test's present result. Results name the run that made them and whether they come from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - present result
   * - DR-1
     - A differential ISF is odd over half a cycle and the summed differential noise is even, so the flicker term of a symmetric run is exactly zero and both 100 kHz figures would carry white noise only.
     - high
     - Single-ended ISFs at TP, TN and the tail; each device's own noise read through a probe in series with its drain, summed on its own; slow sources through measured sensitivity.
     - tests/test_estimator.py, asymmetric noise source of known Γ mean
     - passes: flicker term within 0.001 dB, shot term within 0.005 dB of the closed form (pytest)
   * - DR-2
     - A frozen .noise point has no dC/dV times dV/dt term, so varactor control noise is missing; 20 kohm gate resistors would give -120 to -116.5 dBc/Hz at 1 MHz.
     - high
     - Slow-source term K² S / (2 Δf²) for VTUNE, each varactor gate and VREF, K from plus and minus steps; VTUNE fed through 1 kohm; gate resistors of 5.4 kohm.
     - tests/test_estimator.py, varactor with a noisy control resistor; phase_noise bench prints each slow-source term
     - passes within 0.02 dB (pytest); at tt, 1 MHz, the ``signoff run`` of this netlist gives -134.5 dBc/Hz for VTUNE and -129.8 dBc/Hz for each gate resistor, both on the schematic
   * - DR-3
     - With Q of 8 and the trap at 2 f0, Z(3 f0)/Z(f0) is 0.08 and the 1/f² floors of the two tanks tie, so the gain at 100 kHz is near 0 dB.
     - high
     - Trap at 1.5 f0 from a lossy sweep from 1.3 to 2.0 f0; baseline bench prints both floors and both 1/f³ corners.
     - ``make tank`` (benches/tank_ac.py); baseline bench
     - sweep as in the README; baseline bench at tt (``signoff run`` of this netlist, schematic): class-F3 floor -120.2 dBc/Hz and 1/f³ corner 320 kHz, baseline floor -117.8 dBc/Hz referred -123.8 and corner 75 kHz; gain at 100 kHz -7.4 dB, unmet, on the pending list
   * - DR-4
     - kT/C noise and a decaying ring pass a plain 90% or frequency measurement, so a dead oscillator passes.
     - high
     - Every frequency, swing and t90 fails unless the final swing exceeds 0.4 V peak and the envelope moves by less than 2% over the last 50 cycles.
     - tests/test_measure.py, noise only, decaying sinusoid, growing envelope
     - each fails as required (pytest)
   * - DR-5
     - Vtn + \|Vtp\| of the 0.15 um devices at ss and -40 C is about 1.66 V, above 1.62 V, so the tail cannot stay in saturation.
     - high
     - Loop gain of at least 2 at ss_cold and 1.57 V with the tail in triode; nfet_01v8_lvt and pfet_01v8_lvt pairs, widened until the gain held.
     - core_dc bench (benches/core_loop_gain.spice), row loop_gain
     - 2.69 at ss_cold and 1.57 V (``signoff run`` of this netlist, schematic), met
   * - DR-6
     - An off bank drain pulled to VDD carries about 0.5 V of swing, so the switch sees 2.3 to 2.5 V.
     - high
     - Off drains pulled to VREF (about 1.1 V) through an inverter on VREF; switch gates fed at 0.95 of the bit level through a MIM-bypassed divider.
     - row device_voltage (top bench), every corner
     - met at every corner, largest 1.980 V at ff_cold, a bank inverter gate at the supply (``signoff run`` of this netlist, schematic)
   * - DR-7
     - A varactor bias from a VDD divider adds about half of Kvco to pushing, so a planted pushing fault can pass.
     - high
     - Planted fault is B1 and B2 swapped at the switch gates.
     - [[fault]] tests/faults/swap_bank_bits.patch, caught by main_tt
     - caught: with the patch main_tt reads 1728.1 MHz at tt (``signoff run`` of this netlist, schematic)
   * - DR-8
     - A 1% kick moves a crossing by about 1 ps while the mean of Γ needs about 3 fs, and a kick changes the time-step sequence after it.
     - high
     - Reference run with a zero-amplitude pulse on the same breakpoints, kicks of both signs, maxstep T/400, 12 cycles between kicks.
     - tests/test_estimator.py, two unkicked runs
     - passes: 0.27 fs per 12-cycle window and 2.4 fs over the whole kick span (pytest)
   * - DR-9
     - The trap makes L_eff rise with frequency, so a capacitance ratio of 1.5 spans too little of the band at the MIM corners.
     - medium
     - Capacitance ratio of 1.76 or more (the lossy sweep shows 4.22 to 7.44 pF a side is needed at 1.5 f0), a larger bank and varactor.
     - tuning bench, row coverage, each code's end frequencies printed
     - met at every corner; least margin 1.8 MHz at ss_hot, where the varactor spans only 1.1 bank steps (``signoff run`` of this netlist, schematic)
   * - DR-10
     - A 3.5 mA tail at L 1 um has several pF of gate, and a DC IBIAS charges it inside the operating point, outside t90.
     - medium
     - IBIAS 500 uA stepped with VDD from VDD, 8:1 mirror without a gate filter below 5 MHz.
     - top bench prints idd90_ns, the time for the supply current to reach 90%
     - supply current at 90% after 28.8 ns at tt and 34.7 ns at ss_cold (``signoff run`` of this netlist, schematic)
   * - DR-11
     - Start-up mismatch, faults at every corner and the longer ISF step bring CI to 150 to 180 CPU-minutes.
     - medium
     - ISF runs counted in cycles (12 between kicks), block runs shared in one ngspice session where they can be; CI prints CPU per bench.
     - ``make test`` prints each bench's CPU time
     - about 130 CPU-minutes for the whole sign-off, 17 minutes on 8 cores (local run of this netlist)
   * - R2-1
     - A DC-coupled CML output cannot switch the mixer over the supply range: at ss_cold the switches see at most 0.72 V of gate drive and never turn on, yet the swing figure passes.
     - high
     - LOP and LON AC-coupled through MIM and biased from VLOB, the mixer's source level plus one threshold; rows lo_switch_on and lo_switch_off.
     - lo_switch bench, every corner
     - met at every corner: on-resistance at most 101 ohm, off-resistance at least 2.9 Mohm (``signoff run`` of this netlist, schematic)
   * - R2-2
     - C-only extraction hides metal and via resistance in the tank path; 4 ohm a side takes the loop gain from 2 to 0.94 while every row passes.
     - high
     - The layout script must add the series resistance of the tank, bank and pair paths from drawn squares and via counts, and every extracted row runs with it.
     - layout/vco_core.py prints the squares and vias of each path and writes the largest pin-to-device figure a side into the top cell's drawn include; loop_gain row and every extracted row
     - TP 0.33 ohm and TN 0.43 ohm drawn, with the 0.41 ohm lead; the bank's plate-to-switch paths (1.7 to 2.9 ohm) are in series with each switch in the merged extraction; loop gain 2.008 at ss_cold (core_dc, extracted, commit ed23622)
   * - R2-3
     - The NMOS pair lies between a tank node and the tail, so taking Γ_tail as zero draws a flicker current from the tank with no return.
     - high
     - Γ is measured at the tail by its own kicks; the NMOS pair sees Γ_drain - Γ_tail; the mean of Γ_tail is checked against the frequency shift of a DC current into the tail.
     - phase_noise bench, tail check line
     - mean of Γ_tail predicts 6.75 MHz/mA at tt, a DC current gives 7.07 MHz/mA (within 5%; 2 to 5% at the other corners, ``signoff run`` of this netlist, schematic)
   * - R3-1
     - The tank does not square: V3/V1 of the differential tank voltage was 0.015 at tt, mid code, and about 0.07 is the most a lossless core reaches at k = 1.5.
     - high
     - V3/V1 and the triode share printed as diagnostics; the third-harmonic load split by substitution before any re-sizing.
     - top bench (V3/V1 at mid code), tuning bench (both at the band ends), ``make substitution``
     - the varactor carries most of the third-harmonic load (V3/V1 five times higher with a linear MIM); V3/V1 0.0244 at tt, mid code, and 0.0195 to 0.0331 over the corners, with the PMOS pair in triode for 0.13 to 0.35 of each cycle (top, extracted, CI run of commit ed23622)
   * - R3-2
     - Tail AM-to-FM dominates the estimate (K_tail 7.07 MHz/mA against 2.42 in the baseline).
     - high
     - Trap ratio chosen on the whole circuit by K_tail and the estimate within the hard limits; the tail path where k cannot go lower.
     - ``make ksweep``, phase_noise bench (K_tail and each term)
     - k = 1.4; K_tail crosses zero between 1.3 and 1.4 on the first core but is 2.89 MHz/mA once the tail is raised for the ss_hot swing (schematic); the varactor bias raised by 0.2 V brings it from 4.58 to 1.75 MHz/mA on the extracted core (phase_noise at tt); pn_gain_100k stays unmet after three attempts
   * - R3-3
     - Lowering k alone breaks the loop gain, the ss_hot code-7 swing and the band.
     - high
     - Loop gain, code-7 swing and coverage are hard limits on k; L_eff, tail and bank re-balanced.
     - loop_gain and coverage rows; tuning bench prints each code's final swing
     - 10:1 tail, wider bank switches and a 48-finger varactor behind 2 pF couplers at k = 1.4; loop gain 2.008 at ss_cold and 1.57 V, code-7 swing 0.458 V at ss_hot, coverage margin at least 10.4 MHz at every corner (core_dc and tuning, extracted, commits 1d6d826 and ed23622)
   * - R3-4
     - The lead from each tank pin to its inductor was 45 fF only; its resistance takes the ss_cold loop gain under 2 while every row passes.
     - high
     - Lead resistance in the top cell (kit met5 model), drawn resistance from the layout, per-side budget.
     - ``make budget``; loop_gain row on the extracted core
     - budget at k = 1.4 is 0.75 ohm a side in all (0.27 ohm left after the lead, schematic); the drawn core has 0.34 and 0.42 ohm, and the extracted loop gain still holds at 2.19
   * - R3-5
     - VREF carries the reference's noise into the varactor gates and off bank drains at -137 MHz/V.
     - high
     - A low-impedance, low-flicker source for the varactor gates, the off drains from another node.
     - phase_noise terms of the reference device, the VREF resistor and the varactor bias filter; top prints the release and the filtered nodes' errors
     - superseded by R7-1 and R7-11: the varactor gates sit behind the VAR_BIAS filter, the reference device is -145.0 dBc/Hz and the VREF resistor -164 dBc/Hz at 100 kHz at tt, and the off drains stay on VREF (CI run of commit 9468883, extracted)
   * - R3-6
     - The plan's floor formula predicted a deficit that the measurement does not show; the 4 dB must come from removing the tail and VREF terms and more.
     - medium
     - Each attempt reports both benches and the terms that moved.
     - baseline bench prints both term lists
     - attempts 2 and 3 gave no figure, because the baseline tank at k = 1.4 runs under the liveness floor (0.251 V peak at tt); the best figure stays -7.4 dB from attempt 1; on the pending list
   * - R3-7
     - The class-F3 oscillator is more sensitive to VTUNE and VREF per percent of carrier than the baseline, and its tail node shows 38 ohm against under 1 ohm.
     - medium
     - Explained by substitution runs before any re-sizing.
     - ``make substitution``; README design section
     - the varactor's large-signal slope grows with the swing (VTUNE), and VREF also moves the tail current (VREF); both tails stay in saturation, and the 38 ohm and under 1 ohm figures were not reproduced (14.5 and 18.5 ohm, schematic with the lead resistance)
   * - R3-8
     - Crossing corners never run; phase noise never run under mismatch.
     - medium
     - ``make crossings`` from a configuration outside signoff/; ``make mismatch`` with 8 seeded samples at tt.
     - documents "Crossing corners" and "Phase noise under mismatch"
     - run at commit ed23622 on the extracted core: every block works at every crossing, the loop gain is at least 2.30 and the device voltage at most 1.970 V; over 8 mismatch samples at tt pn_1m is worst at -121.83 dBc/Hz with a spread of 0.11 dB
   * - R4-1
     - The model's pushing comes from one point (code 4, VTUNE 0.55 V) and no check runs off the corner's own VDD, so a wrong pushing term would pass every row.
     - high
     - None in CI. The pushing bench judges the transistors, and the datasheet sets the model's fitted figure beside the pushing bench's; a pushing term in VTUNE would need more block runs at every corner and in both model faults.
     - pushing bench and model bench, compared in the datasheet
     - the model's pushing is 2.42, 11.91, 19.33 and 0.83 MHz/V against 2.81, 12.85, 22.41 and 1.00 MHz/V on the transistors at VTUNE 0.8 V, 7 to 17% low at every corner (release run); not judged by a row
   * - R4-2
     - The check at VTUNE 0.8 V alone cannot see the curve's shape: the quadratic passed it at 0.37 to 0.48% with its Kvco wrong by up to a factor of 2.
     - medium
     - S-curve per code; the shape is recorded outside CI against a 50 mV grid of transistor runs, because eight more runs at every corner and in both faults do not fit the CI time.
     - ``make model-records`` (tt, code 4)
     - the model is within -0.23 and +1.35 MHz of the transistors on the grid, and its Kvco follows their slope, which peaks at 129.1 MHz/V (commit c4a2ded)
   * - R4-3
     - The model bench's CPU time was not shown; it runs at four corners and again at four corners in each of two faults.
     - medium
     - Runs of 50 nominal periods from a fixed kick, measured over 20 cycles; the tuning bench shortened to 100 cycles from the same kick to make room.
     - CPU report printed by CI
     - the model bench takes 146.5 to 150.8 s of CPU a corner and the tuning bench 97 to 102 s instead of about 330 s; the release run of commit c38da8b took 25.6 minutes on 8 cores, of which the three faults of gadrect_vco took 185 s, and CI of commit db47555 took 24.6 minutes
   * - R4-4
     - The model's only ddt is the phase ramp, so nothing bounds its time step, and a model run with a coarse tstep samples the carrier too seldom and reads a false frequency.
     - low
     - $bound_step of a twentieth of a period.
     - tests/test_model_fit.py, a 100 ns model run with tstep 1 ns
     - passes within 0.1% (pytest); without the bound the same run fails
   * - R5-1
     - The pair drain bands floated on met4, 0.3 um short of their trunk blocks, so the tank current reached the pairs through the met1 gate bars (about 3.4 and 4.9 ohm a side by hand count) while the extracted rows simulated 0.33 ohm. LVS passed, because the drain strips join the gate bars.
     - high
     - Each drain band joins its trunk block on met4, and the tank path is simulated as the drawn resistor tree inside the merged core.
     - tests/test_layout_paths.py (each drain strip's own via stack and met2 to met4 to its trunk, and a copy with one band's via2 array removed); loop_gain row
     - the path test passes on the drawn core and finds exactly the strips of the altered band open on the copy (pytest); loop gain 2.123 at ss_cold and 1.57 V (CI run of commit 12edfae, extracted)
   * - R5-2
     - The drawn resistance was the largest pin-to-device path of a side, without contacts and at tt, in series with every device of that side.
     - medium
     - A resistor tree a side with contacts, from the kit's sheet and per-cut values written as its ngspice parameters, so that every corner reads its own values.
     - every row rerun on the tree
     - results table of the document "gadrect-vco" (CI run of commit 12edfae, extracted)
   * - R5-3
     - The fixed MIM sat in the TP column with a met4 strap of its TN plate across the core, the bit-1 switch had 10 drain strips on one side and 9 on the other, the pairs had no tap ring, and the layout fault opened only some drain strips.
     - medium
     - Fixed MIM in two anti-parallel halves, one a column, and one unit of the tail and of the VREF capacitor in each column; equal drain strips; closed tap rings; a layout fault that removes the only via4 array of one varactor coupler unit.
     - LVS of vco_core and its layout fault; make tank-capacitance
     - LVS passes and finds the planted fault (CI run of commit 12edfae, extracted); wiring capacitance of TP and TN 779.60 and 780.39 fF, within 0.1% (extraction of commit eda9ab4)
   * - R5-4
     - The estimate counted the reference's noise up to three times as independent powers: through the tail probe (NBIAS not held), through VREF, and in each varactor gate term over a resistance that included VREF's source.
     - high
     - One term for each physical source, from a current injected across it in the running circuit, with NBIAS held in the device-noise run.
     - tests/test_phase_noise.py, one source with two paths of opposite sign; phase_noise prints each term at both offsets
     - the two paths cancel within the test's tolerance (pytest); the paths of the reference device add: -47.6 MHz/mA and -97.5 dBc/Hz at 100 kHz at tt, where the VREF term gave -104.0 and the tail term -108.4 dBc/Hz on the core of commit eb9031b (CI run of commit 12edfae, extracted)
   * - R5-5
     - Checks that could not fail: the tail check was only printed, the flicker part was clamped at zero, a negative term passed, top_post never checked that its run reached its stop time, and a batch failed only on log lines that started with "Error".
     - medium
     - The bench fails on a negative term, on a flicker part below zero by more than a millionth of the core's largest white density, and on a tail ratio outside a factor of 1.414; top_post checks the stop time; every run log is read for failed analyses, a transient operating point and a time step too small.
     - tests/test_phase_noise.py, tests/test_runlog.py (three bad decks and a good one), tests/test_raw.py (missing, truncated and non-finite files)
     - pass (pytest); tail ratio 0.970 at tt (CI run of commit 12edfae, extracted)
   * - R5-6
     - Worst-of picks had no test with the worst value in both orders (mixer switch on-resistance, LO swing over cycles), the settling test's window passed a dropped start offset, and the baseline gain arithmetic had no known-answer test.
     - medium
     - Tests with unequal values in both orders, a settling window of half a ringing period, and known answers for the baseline gain and floor_and_corner.
     - tests/test_switch.py, tests/test_measure.py, tests/test_settling.py, tests/test_baseline.py
     - pass (pytest)
   * - R5-9
     - ``.ci/run`` installed its packages into the first python3 on PATH, which a stock Debian interpreter refuses (PEP 668) with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME.
     - medium
     - A virtual environment under build/ made with /usr/bin/python3, first on PATH.
     - ``.ci/run`` on a clean clone under that PATH and an empty HOME
     - green in 21.7 minutes on 8 cores at commit 12edfae, both configurations SIGNOFF OPEN
   * - R6-1
     - A star of per-path resistances charges a shared trunk only with each group's own current and drops about two thirds of a shared square's loss.
     - high
     - The resistor tree of R5-2, each shared trunk segment once.
     - loop_gain row on the tree
     - loop gain 2.123 at ss_cold and 1.57 V (CI run of commit 12edfae, extracted)
   * - R6-2
     - Once the bands join, a dropped via array under one drain band still passes LVS, so the planted layout fault could never be caught.
     - high
     - The GDS test of R5-1 follows each drain strip's own via stack; the layout fault removes a link with no second path.
     - tests/test_layout_paths.py on a copy with a via2 array removed; the layout fault of vco_core
     - both caught (pytest; LVS in CI run of commit 12edfae, extracted)
   * - R6-3
     - A tail ISF at every corner and a transient-noise check inside CI would take CI past 30 minutes.
     - high
     - Tail ISF at tt only; the transient-noise check is to be a make target outside CI.
     - CPU time of each bench, printed by CI
     - phase_noise 1221 CPU-seconds at tt with the tail ISF and 898 to 918 at the other corners (CI run of commit 12edfae, extracted); the transient-noise check is not built yet
   * - R7-1
     - The reference device was the largest term at every corner (-97.5 of -96.52 dBc/Hz at 100 kHz, tt), because VREF hung on the IBIAS node through 102 ohm and the tail gates on the diode, both unfiltered.
     - high
     - The tail gates and the varactor bias behind MOS filter resistors with poles of at most 660 Hz at every corner.
     - phase_noise at every corner
     - reference device -145.0, -149.6, -140.9 and -142.3 dBc/Hz at 100 kHz at tt, ss_hot, ss_cold and ff_cold; the filter resistors' own terms 12.5 dB or more under the estimate (CI run of commit 9468883, extracted)
   * - R7-2
     - The two paths of the reference noise partly cancel, so a filter on the tail gates alone makes ss_hot worse.
     - high
     - Both paths filtered.
     - phase_noise, each path's share of the reference term
     - tail, varactor and VREF parts 25%, 4% and 14% of the reference term at 100 kHz at tt, 48%, 0% and 6% at ff_cold, 0%, 58% and 11% at ss_hot (same run)
   * - R7-3
     - The estimate had no term for the IBIAS pin and assumed a noiseless bench current without saying so.
     - high
     - The pin's sensitivity at dc and at both offsets, the assumption printed, and the allowed pin density in the datasheet's pin table.
     - phase_noise at every corner
     - -116 to -145 MHz/mA at dc; allowed 8.0e-20 A²/Hz at 100 kHz and 4.1e-20 A²/Hz at 1 MHz, set by ss_cold (same run)
   * - R7-7
     - Sensitivities came from one-sided steps, biased by up to 68% at ss_cold.
     - medium
     - Central differences over 160 cycles; the node sensitivities solved jointly from steps at TAIL_GATE, VAR_BIAS and VREF.
     - phase_noise prints both steps' frequencies
     - printed at every corner (same run)
   * - R7-8
     - The documents said that the reference noise reaches the frequency mainly through VREF.
     - low
     - Statements of the split taken from the weighted parts.
     - read at review
     - README and datasheet give the parts of the CI run
   * - R7-9
     - The tank-loss term counted vco_tank alone.
     - low
     - The real part of the admittance across the tank nodes of the whole circuit less its pair, tail and bank switches.
     - phase_noise term list
     - 8.84 mS at tt against 6.57 mS for the tank cell alone (same run)
   * - R7-11
     - Behind filters, the 500 uA bench current must charge every filter capacitor, which would put t90 past the 300 ns limit.
     - high
     - A fast start bypasses both filter resistors and the varactor gate resistors; the tail bypass is a transmission gate; VREF through 0.3 kohm.
     - startup and startup_mismatch
     - t90 38.4 to 117.9 ns at the four corners, at most 130.1 ns over 16 mismatch samples (same run)
   * - R7-12
     - A bank code change draws charge from VREF, which a filtered VREF would keep for its time constant.
     - high
     - The bank inverters and pull-ups stay on the unfiltered VREF; only the varactor gates are filtered.
     - make code-step, B0 both ways and B2 once at tt and ss_hot
     - under 0.5 MHz 1 us after every change (document "Bank code steps", schematic)
   * - R8-1
     - Injections set in the operating point give dc sensitivities, which overstate a filtered path by its loss at the offsets.
     - high
     - K at each filtered node from the running circuit, each source's transfer to the weighted sum of the nodes from .noise of the bias network, a closure against the reference injection within 10% and against the VTUNE feed within 5%.
     - phase_noise at every corner; tests/test_bias_noise.py (RC known answer within 0.5 dB, closures failing on cases built to miss)
     - reference closure 0.958, 1.029, 0.907 and 1.003, feed closure 1.000 (same run); tests pass
   * - R8-2
     - VREF charged through the IBIAS node's resistance would leave 19 to 22 mV at 300 ns and push t90 to 150 to 180 ns.
     - high
     - The fast start from a low source impedance, each filtered node judged against its own final level.
     - top prints the release and the node errors at 300 ns; make bias-start
     - release 506.6 to 671.0 ns; under 0.5 MHz implied at the release in every case of the bias bench (top, same run; bias bench on the schematic)
   * - R8-3
     - A bit turning off lifts its drains to VREF through the bank capacitors (1.29 pC for bit 0), and the filter resistor carries the pull-ups' leakage.
     - high
     - Bank inverters and pull-ups on the unfiltered VREF; leakage drops printed.
     - make code-step; make bias-start leakage drops
     - code steps under 0.5 MHz after 1 us; leakage drops at most 0.10 mV at ss_hot and at the fast and hot crossing (schematic)
   * - R8-4
     - A switch released by an RC timer from VDD never closes on a 10 us ramp and releases ss_cold first.
     - high
     - A supply detector against the reference diode re-arms a timer that counts from the bias's own current.
     - make bias-start: step, 10 and 100 us ramps and a dip at ss_cold and ff_cold
     - releases within 0.49 us after the crossing on the step and the dip; on the ramps the release comes before the end of the rise, which then leaves 1.5 to 11.6 MHz 2 us after the crossing (pending)
   * - R8-5
     - The tail gates' K at ff_cold is 316 MHz/V, not 150, so the tail filter needs R·C² of 5.2e-14 ohm·F².
     - medium
     - Each node's R·C² checked against its own measured K at every corner.
     - phase_noise prints each filter resistor's term
     - measured K at TAIL_GATE up to -328 MHz/V (ff_cold); tail filter term 17.5 dB under the 100 kHz estimate there (same run)
   * - R8-6
     - A power-down to 0 V leaves the timer charged, since its reset needs VDD, so at -40 C the fast start does not run and VAR_BIAS returns low.
     - high
     - none yet
     - no bench
     - not run; pending under varactor_bias
