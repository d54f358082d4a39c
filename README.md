# gadrect-vco

gadrect-vco is a 1.6 GHz LC VCO hard block on SKY130 for the frequency synthesizer of a GNSS L1 receiver. It drives the LO port of a passive mixer. A complementary cross-coupled pair drives a class-F3 tank: a parallel trap in series with each main inductor adds a second resonance near three times the carrier (Kim et al., "A Low Phase Noise LC VCO in 65 nm CMOS Process Using Rectangular Switching Technique", section II). In this design the third harmonic stays small (V3/V1 of 0.021 to 0.041 at mid code, diagnostics of the document "gadrect-vco datasheet"), so the tank voltage is close to a sine. Tuning is coarse by a 3-bit MIM bank on static pins and fine by an AC-coupled MOS varactor on VTUNE. A CML buffer AC-couples the LO to the mixer's switch gates.

The core (vco_core) is drawn, and every row except pn_gain_100k simulates its capacitance-only extraction with the drawn tank path of each side inside it, as a resistor tree from the layout that includes each bank plate's path to its switch, and the lead resistance to each inductor port in the top cell. The tank inductors, the buffer and the top cell are schematics. pn_gain_100k is judged on the schematic core, as its row says.

```
 IBIAS ─► bias: 10:1 NMOS mirror, VREF ──┐
 VTUNE ─► varactor pair (AC-coupled) ───┤  vco_core                vco_tank (lumped)
 B2..B0 ► 3-bit MIM bank, NMOS switches ┼─ TP / TN ── L1 ─ (Lt ∥ Ct) ─ CT ─ (Lt ∥ Ct) ─ L1 ──
          lvt PMOS / NMOS cross pairs   │
                                        └─ NBIAS ─► lo_buffer (CML, 2 mA) ─ MIM ─► LOP / LON
                                                                 VLOB ─ bias ─┘
```

## Pins and results

The pins, operating conditions, diagnostics at every corner, tuning curves, model figures and plots are in the document "gadrect-vco datasheet", and every row's result is in the section "Results" below. The IP has no logic. The bank bits are static pins, so there is no SystemVerilog, no digital flow and no logic fault.

## Sign-off

CI (`.ci/run`) makes a virtual environment under `build/` with the system's `/usr/bin/python3`, installs the Python packages there and calls `make test`, which runs the pytest suite, prints the tank's trap sweep, builds the gm/ID tables, the Verilog-A model and the drawn core with its merged extraction, and runs `signoff run` on `signoff/gadrect_vco.toml` and `signoff/vco_core.toml`. The first holds the whole circuit and the model to the locked limits at tt, ss_hot, ss_cold and ff_cold, with eight mismatch samples at each slow corner for start-up. The second checks the drawn core alone (DRC, LVS, the merged extraction and its loop gain). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

### Results

CI ran on a clean clone of commit 9468883 with an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin. It took 30.6 minutes on 8 cores, just over the 30 minutes that CI aims at, and both configurations ended SIGNOFF OPEN. Every figure below comes from that run, on the extracted core with its drawn tank tree unless the view says otherwise. Phase noise is an estimate from impulse-sensitivity functions and .noise, never a measurement. The margin is the least distance from the limit over the corners.

| row | limit | tt | ss_hot | ss_cold | ff_cold | view and bench | margin |
|---|---|---|---|---|---|---|---|
| main_tt, LO frequency at code 4, VTUNE 0.8 V | 1550 to 1650 MHz | 1564.88 | | | | extracted, top | 14.88 MHz |
| coverage, band coverage margin | at least 0 MHz | 11.75 | 11.07 | 11.09 | 10.25 | extracted, tuning | 10.25 MHz |
| pn_1m, phase noise at 1 MHz | at most -115 dBc/Hz | -125.92 | -123.25 | -127.07 | -126.43 | extracted, phase_noise, estimate | 8.25 dB |
| pn_1m_stretch | at most -122 dBc/Hz | -125.92 | | | | extracted, phase_noise, estimate | 3.92 dB |
| pn_gain_100k, gain at 100 kHz over the baseline | at least 4 dB | no figure | | | | schematic, baseline | unmet, pending |
| startup, t90 from a supply step | at most 300 ns | 103.28 | 106.43 | 117.91 | 38.37 | extracted, top | 182.1 ns |
| startup_mismatch, worst of 8 samples | at most 300 ns | | 130.08 | 125.84 | | extracted, top | 169.9 ns |
| lo_swing at the mixer's gates | at least 600 mVpp | 1443.1 | 1530.6 | 1589.5 | 1274.4 | extracted, top | 674.4 mV |
| pushing at code 4 | at most 40 MHz/V | 3.33 | 10.59 | 27.64 | 1.05 | extracted, pushing | 12.36 MHz/V |
| supply_current, core and buffer | at most 11 mA | 7.673 | | | | extracted, top | 3.327 mA |
| model_agreement, worst code | at most 1.5% | 0.079 | 0.057 | 0.079 | 0.110 | model against extracted, model | 1.390% |
| model_coverage | at least 0 MHz | 11.74 | 11.12 | 11.08 | 10.25 | model, model | 10.25 MHz |
| device_voltage, largest MOS terminal pair | at most 1.98 V | 1.799 | 1.619 | 1.679 | 1.9793 | extracted, top | 0.7 mV |
| lo_switch_on, mixer switch on-resistance | at most 200 ohm | 94.15 | 104.04 | 70.33 | 92.99 | extracted, lo_switch | 95.96 ohm |
| lo_switch_off, mixer switch off-resistance | at least 10 kohm | 6.49 M | 4.22 M | 15.4 M | 6.73 M | extracted, lo_switch | 4.21 Mohm |
| loop_gain at 1.57 V | at least 2 | | | 2.122 | | extracted, core_dc | 6.1% |
| core_loop_gain, core alone at 1.57 V (vco_core) | at least 2 | | | 2.150 | | extracted, core_alone | 7.5% |

Only SIGNOFF PASS is signed off, and neither configuration reaches it. The baseline of pn_gain_100k swings 0.290 V peak at tt, under the 0.4 V liveness floor that holds for every figure, so the row has no figure (baseline bench, schematic core, same run), and Magic's full rules report licon.16 on the 96 varactor fingers of vco_core, a tool row. A release run (`signoff run --release`, which allows nothing open) therefore fails on both, and it was not rerun on this core. The largest device voltage is the supply itself, on the fast start's logic at ff_cold, where VDD at the core is 1.979 V behind the bench's 0.2 ohm. The filtered bias and its fast start meet their aims on a supply step and a dip, with the release within 0.49 us of VDD's crossing and under 0.5 MHz implied by the filtered nodes at the release (document "Fast start of the filtered bias"), but not after a short power-down to 0 V at -40 C. A bank code change leaves under 0.5 MHz 1 us after it (document "Bank code steps").

The pending list holds:

- pn_gain_100k, which has no figure, because the baseline tank runs under the 0.4 V liveness floor (unmet after three attempts, with its best figure of -7.4 dB).
- Magic's licon.16 on the 96 varactor fingers, a tool row.
- The fast start on slow supply ramps and after a short power-down to 0 V at -40 C. On 10 and 100 us ramps the detector releases before VDD reaches its level, and the rest of the rise reaches the filtered nodes through the tank level, the varactor couplers and the tail, leaving 1.5 to 11.6 MHz 2 us after the crossing.
- A drift of TAIL_GATE of about 2.3 mV/us at ss_hot after the release in the oscillating circuit, whose cause is not found.
- The review items R5-7, R5-8, R5-10, R6-4, R7-4, R7-5 and R7-6 of the document "Design review", which are not built yet. R5-8 also holds a failing coverage case at a crossing of the passives (document "Crossing corners").

The planted faults, each a patch that signoff applies to a copy:

| fault | patch | must fail | caught in the run |
|---|---|---|---|
| bank bits 1 and 2 swapped at the switch gates | tests/faults/swap_bank_bits.patch | main_tt | 1683.16 MHz at tt |
| bank bits decoded in reversed order in the model | tests/faults/reversed_model_bits.patch | model_agreement | 4.986 to 5.672% |
| the MSB capacitors at half their size, two MIM units a side | tests/faults/half_msb_mim.patch | model_coverage | -42.27 MHz at ff_cold |
| no via4 from one varactor coupler unit's top plate to the TP trunk, its only link | tests/faults/drop_coupler_via4.patch | LVS of vco_core | 18 MIMs in the layout against 17 |

CPU time of each bench over its corners in that run: phase_noise 5552 s (1681 s at tt, where the tail ISF is measured, and 1284 to 1304 s elsewhere), top 3878 s with the 16 mismatch samples over 800 ns each, model 636 s, tuning 439 s, lo_switch 207 s, pushing 192 s, core_dc and core_alone under 2 s. The baseline bench's time is not recorded, because it stops before it prints it. The faults took 208 s of wall time after the rows. The phase-noise bench at tt is the longest single run and sets CI's length.

## Commands

`make run` builds the gm/ID tables and simulates the whole circuit at tt, printing its results table. `make test` runs the pytest suite, prints the tank's trap sweep, draws and extracts the core, runs `signoff run` on every configuration in `signoff/` and prints the CPU time of each bench. `make layout` draws the core into `build/layout/` with its tank tree and writes its picture, `make extracted` adds the merged extraction with the tree inside, and `make tank-capacitance` prints the extracted wiring capacitance of TP and TN side by side. `make tank` prints the trap sweep alone, `make buffer` runs the buffer's block bench at tt, `make tables` builds the gm/ID tables into `build/gmid/` and `make model` compiles the Verilog-A model into `build/model/`.

Design runs outside CI: `make ksweep` (trap-ratio sweep, about 50 minutes on two cores), `make substitution` (third-harmonic and tail substitutions at tt), `make budget` (series resistance budget a side), `make mismatch` (phase noise with 8 seeded mismatch samples at tt), `make crossings` (each block's shortest bench at the four crossing corners), `make tail-current` (loop gain, coverage and code-7 swing against the tail current on the extracted core, about 15 minutes), `make model-records` (the model bench at every corner, then the model's tuning curves and Kvco on a fine VTUNE grid, a 50 mV grid of transistor runs at tt and code 4, and a supply step, about 8 minutes on two cores; it rewrites `model/cards/` and two plots), `make plots` (the tank waveforms and the phase-noise terms, from the log of a phase_noise run at tt named by PN_LOG), `make bias-start` (the fast start of the filtered bias on the core alone, about 2 minutes, record in the document "Fast start of the filtered bias") and `make code-step` (bank code changes on the oscillating whole circuit at tt and ss_hot, about 12 CPU minutes a corner on two cores, record in the document "Bank code steps"). Both run the schematic with the varactor fingers folded, from `build/fold/`.

## Tools

The flow needs ngspice, OpenVAF, Magic, netgen and `signoff`, and Python 3.11 with the packages in `requirements.txt` (installed by `.ci/run`). `signoff` is the project's sign-off tool: it runs the benches at every corner, holds each figure to the locked limits, and plants the faults. OpenVAF compiles the model, which signoff loads into every ngspice run through the `[spice] osdi` key.

## Design

### Core

The pair is complementary. Both halves use the low-threshold flavours (nfet_01v8_lvt at L 0.15 um, pfet_01v8_lvt at L 0.35 um), because the standard devices need more than 1.62 V of stacked gate drive at ss and -40 C. The tail is an nfet_01v8 of L 2 um mirrored 10:1 from the 500 uA bench current (5 mA) by finger count, in two devices because the kit has no model bin wider than 1000 um, with a 2 pF MIM on its drain. The reference has the tail's finger width and length. The long tail and reference keep their flicker low, because the tail current reaches the frequency through AM-to-FM conversion and is the largest slow source of the estimate. The tail gates sit behind a low-pass filter (section "Bias filters and fast start").

The tail carries 5 mA, more than the 3.5 mA of the specification's description, because the lead and the drawn tank path cost loop gain at ss_cold and swing at ss_hot. `make tail-current` scales the two tail devices of the merged core and runs core_dc at ss_cold and the tuning bench at ss_hot and ff_cold (extracted, working tree of commit e87f0a3, whose core preceded the bias filters; not rerun on the present core):

| tail | loop gain, ss_cold, 1.57 V | ss_hot coverage | ss_hot code-7 swing | ff_cold coverage |
|---|---|---|---|---|
| 3.5 mA | 1.863 | none, not live | 0.378 V | 5.31 MHz |
| 4.0 mA | 1.966 | none, not live | 0.392 V | 6.96 MHz |
| 4.5 mA | 2.051 | 13.06 MHz | 0.434 V | 9.60 MHz |
| 5.0 mA | 2.123 | 12.36 MHz | 0.501 V | 10.57 MHz |

4.5 mA is the lowest of these currents that keeps every hard limit, but it leaves the code-7 swing under 0.45 V and the ff_cold coverage under 10 MHz, the margins that the design keeps, so the tail stays at 5 mA.

VREF is the IBIAS pin seen through a 0.3 kohm res_high_po, which leaves the tail gates most of the bench current while the varactor bias charges at start-up. A 0.8 kohm res_high_po in series with the reference diode lifts it 0.4 V above the diode, to about 1.2 V, independent of VDD. It feeds the varactor gates through a filter and 5.4 kohm, and the off-state bank drains through inverters powered from VREF itself, so no bank switch ever sees the supply plus the tank swing. The inverters' PMOS sit in their own wells on VREF, because a bit pin that dips a few millivolts below ground would otherwise put more than the supply across the gate and body at ff_cold. Each switch gate is driven at 0.95 of its bit level through a MIM-bypassed divider, because overlap capacitance otherwise lifts a gate tied to the pin above the supply.

### Bias filters and fast start

The reference diode's noise reaches the frequency through the tail current and through the varactor bias, so both paths are filtered. The tail gates (node TAIL_GATE) hang on NBIAS through a pfet_01v8 of W 0.42 um and L 19 um with its gate on VSS and its well on NBIAS, in triode with no dc current, and their own 20 pF of gate capacitance is the filter capacitor. The varactor gates hang on VAR_BIAS, which follows VREF through a pfet_01v8_lvt of the same size with its gate on NBIAS, in weak inversion on the 0.4 V lift, and carries four MOS capacitors of 3.4 pF. The buffer's tail and the bank inverters stay on the unfiltered NBIAS and VREF, because a bank bit that turns off draws its drains' charge from VREF, and a filtered node would keep that step for its whole time constant.

| node | filter resistor | C at the node | pole | R·C² |
|---|---|---|---|---|
| TAIL_GATE | 21 Mohm (fast and hot) to 0.50 Gohm (ff_cold) | 14.8 to 20.8 pF | 22 to 510 Hz | 8.2e-15 ohm·F² at ss_hot |
| VAR_BIAS | 10.5 Mohm (fast and hot) to 2.4 Gohm (ss_cold) | 22.3 to 23.3 pF | 2.9 to 660 Hz | 1.1e-14 ohm·F² at ss_hot |

R is the filter device's 1/gds and C the capacitance that a 1 MHz probe sees at the node, at each corner's operating point on the schematic (``make bias-start``, document "Fast start of the filtered bias"). C at VAR_BIAS includes the varactor gates behind their 5.4 kohm.

Each well sits on the unfiltered side of its resistor, so the drain junction on the filtered node has no bias. The leakage drop across each filter resistor, read from the operating point with gmin lowered to 1e-15 S, is at most 0.10 mV at ss_hot and at the fast and hot crossing (same run).

A fast start bypasses both filter resistors and the varactor gate resistors while the bias comes up. A divider of VDD drives an NMOS below the reference diode's current density, so it trips when VDD passes 1.31 V (fast and hot) to 1.51 V (ss_cold), under the 1.57 V of the loop-gain and pushing runs and, at ss_cold and ff_cold, over the 1.4 V dip of the bias bench. Below that level a timer MIM of 0.6 pF is held at zero. Above it, a current mirrored from the reference diode (1 uA) ramps the timer, so the timer counts from the bias's own start rather than from VDD's rise. Two inverters of different thresholds release the bypasses in two steps. The gate resistor bypasses open first (EARLY), because the varactor gates swing with the tank and rectify a few microamps through a closed switch. The tail and varactor bias bypasses (START) open 100 to 260 ns later, after they have put back that charge, 450 to 700 ns after a supply step. The tail bypass is a transmission gate of low-threshold devices: the pfet_01v8_lvt, driven to VSS, conducts on the diode's own level whatever VDD is, so it closes at ss_cold on a slow ramp, and the nfet_01v8_lvt conducts while NBIAS is still under the PMOS threshold. The gate bypass enable (EARLY_G) reaches the switches through 20 kohm with a 0.5 pF MIM to VDD at the inverter, so that the tank swing it picks up along the core stays off the inverter. A dip to 1.4 V with the bench current kept re-arms the timer. A power-down to 0 V does not reset it, so after a short power-down at -40 C the fast start does not run, the varactor bias comes back low, and the frequency returns well above its value until the filter recovers over milliseconds.

The varactor bias sets how strongly the tail current pulls the frequency (K_tail), and so the tail's baseband term. With the gates 0.2 V higher than in the first drawn core, K_tail at tt fell from 4.58 to 1.75 MHz/mA (phase_noise at tt, extracted, netlist of commit e152488), and the null holds near tt and at ss_hot only. On the filtered core K_tail, a dc current into the tail, is 3.15, -0.40, 5.17 and 6.78 MHz/mA at tt, ss_hot, ss_cold and ff_cold, and the tail's baseband noise is the largest term at 100 kHz at tt (-111.2 dBc/Hz), ss_cold (-106.4) and ff_cold (-103.1), with the tank loss largest at ss_hot (-109.3). The reference device, which led every corner before the filters, is now -145.0, -149.6, -140.9 and -142.3 dBc/Hz at 100 kHz, and each filter resistor's own term lies at least 12.5 dB under the 100 kHz estimate at every corner (phase_noise, extracted, `signoff sim` of commit a37377c, whose circuit is the one of the CI run). A tuning curve whose mid-code point at VTUNE 0.8 V lies in the lower part of each code's range is the price of the raised varactor bias.

### Tank and trap

Each side of the tank is a main inductor in series with a trap, a second inductor in parallel with a MIM, resonating at 1.4 f0 (2.24 GHz). The inductors are the lumped model `ind_q8` with Q of 8 at both f0 and 3 f0. A lossy AC sweep of the trap from 1.3 to 2.0 f0 (`make tank`) gives these differential impedances at mid code:

| trap at | Z(f0), differential | Z(3 f0) / Z(f0) |
|---|---|---|
| 1.3 f0 | 130 ohm | 0.39 |
| 1.4 f0 | 156 ohm | 0.28 |
| 1.5 f0 | 177 ohm | 0.21 |
| 1.6 f0 | 194 ohm | 0.16 |
| 1.8 f0 | 220 ohm | 0.11 |
| 2.0 f0 | 239 ohm | 0.08 |

The trap ratio k is chosen on the whole circuit rather than on this sweep, by the tail current's pull on the frequency (K_tail), the slow-source terms of the estimate and the in-circuit V3/V1. Its hard limits are a loop gain of at least 2 at ss_cold and 1.57 V with the lead and drawn resistance, a final swing at ss_hot, code 7, VTUNE 0.3 V above the 0.4 V liveness floor, and coverage at every corner. `make ksweep` rebuilds vco_tank at each k with L_eff and the trap's lossless peaks kept and runs the tank probe (tt, mid code), core_dc at ss_cold and the tuning bench at ss_hot. On the first circuit's core (8:1 tail, schematic) it gives:

| k | K_tail | V1 | V3/V1 | tail term at 100 kHz | VREF term at 100 kHz | loop gain, ss_cold | ss_hot code-7 swing |
|---|---|---|---|---|---|---|---|
| 1.3 | -1.59 MHz/mA | 0.516 V | 0.0147 | -108.8 dBc/Hz | -105.8 dBc/Hz | 1.74 | 0.392 V, dead |
| 1.4 | 0.54 MHz/mA | 0.628 V | 0.0085 | -118.2 dBc/Hz | -103.5 dBc/Hz | 2.03 | 0.383 V, dead |
| 1.5 | 3.27 MHz/mA | 0.702 V | 0.0044 | -102.5 dBc/Hz | -101.4 dBc/Hz | 2.25 | 0.388 V, dead |
| 1.6 | 5.76 MHz/mA | 0.753 V | 0.0042 | -97.6 dBc/Hz | -99.9 dBc/Hz | 2.43 | 0.431 V |

K_tail crosses zero between k = 1.3 and 1.4, and V3/V1 rises as k falls. With the lead and drawn resistance in place every k below 1.6 loses code 7 at ss_hot, so the core is re-balanced with k. K_tail also follows the amplitude: the extra tail current that the ss_hot swing needs (10:1 by W/L against a longer reference, about 9:1 in effect) and wider bank switches bring K_tail at k = 1.4 to 2.89 MHz/mA at tt, and a 20% larger L_eff to 5.78 MHz/mA. Ct moved by -10% and +10% at k = 1.4 gives 3.72 and 2.12 MHz/mA. The chosen point is k = 1.4, the lowest ratio that keeps the loop gain and the code-7 swing, with L1 0.381 nH, Lt 0.671 nH and Ct of five 27.29 um MIM units a side. The substitution runs, the whole sweep and the re-balancing runs are in the document "Trap ratio, tail path and varactor bias".

The varactor loads the third harmonic most. Replaced by a linear MIM of the same value, or held in depletion, it lets V3/V1 rise about fivefold, and the tail capacitor's 2 f0 path moves it in both directions, but neither substitution removes K_tail. The class-F3 oscillator is more sensitive than the baseline to VTUNE per percent of carrier (5.33 against 3.82 %/V at k = 1.5), because the varactor's large-signal slope grows with the swing across it, which outweighs the trap's lower weight. It is more sensitive to VREF (-7.5 against -2.2 %/V) because VREF hangs from the reference diode's node, so a change of VREF also moves the tail current, which K_tail turns into frequency. Both tails stay in saturation for the whole cycle, and the tail node shows the common-mode resistance of the pair above it (14.5 ohm class-F3, 18.5 ohm baseline on the first circuit with the lead resistance); what differs is the PMOS pair, which spends 0.22 to 0.33 of each cycle in triode in the class-F3 run and none in the baseline.

### Tuning

The varactor is 48 cap_var_lvt fingers a side (W 10 um, L 1 um, wells on VTUNE) behind 2 pF couplers. In the kit's model a finger has a Q near 5 in accumulation, so many fingers behind a small coupler give the span with less of the varactor's loss reaching the tank. The bank has an LSB of 0.52 pF a side (16.2 um squares, two for bit 1) and an MSB of four 14.5 um squares, a fifth short of four LSB. The shorter MSB lifts code 4 at VTUNE 0.8 V into the band and widens the overlap of codes 3 and 4, while codes 0 and 7, which set the band's ends at ss_hot and ff_cold, stay where they were. Frequency rises with VTUNE and falls with the code. Each code spans 49 to 69 MHz of VTUNE, and neighbouring codes overlap by at least 21 MHz at every corner (model records, cards of commit c4a2ded). The cards in `model/cards/` and the datasheet's tuning table were fitted on the core of commit c4a2ded, which has since changed, and they are not the cards that the model_agreement row judges. Each CI run fits its own.

### Buffer and LO port

The buffer is an NMOS differential pair with res_high_po loads and a 4:1 tail from NBIAS. Its inputs are AC-coupled from the tank and biased from a replica of the pair, and its outputs are AC-coupled through MIM to the mixer's switch gates. The gates are biased from VLOB, which the mixer supplies at its source level plus one threshold, because a level tied to VDD cannot both turn the switches on at 1.62 V and off at 1.98 V.

### Layout

![vco_core layout](layout/vco_core.png)

`layout/vco_core.py` draws vco_core with gdstk from the sizes in its schematic, so a re-sized netlist is redrawn by `make layout`. Slices are stacked along the tank's axis: the tail mirror with its reference in the middle of every row, the NMOS and PMOS pairs in common centroid with dummy poly at the row ends, the varactors with their couplers, and the three bank bits with their switches, bias resistors, gate dividers and inverters. The varactor and the bank are mirrored about the axis. The MIM units sit in a column on each side under a met5 trunk (TP left, TN right) with equal spacing. Bias rails run on met3 at both sides, and every port is labelled on metal in the top cell. The varactor is drawn in rows of at most 12 fingers, four a side. The bank switches have 12 um fingers, so that the met2 bands from their drains to the MIM columns are short and tall.

The bias filters and the fast start are drawn below the tail, where no trunk runs, so that the MOS capacitors and the timer MIM sit off the tank. The MOS capacitors of VAR_BIAS fill rows across the core, a substrate tap under each. Above them, the filter resistors with their bypasses, the supply detector with the inverters, and the timer MIM with the divider each take a row, and a row too wide for the core is split in two. Every run of devices on one body has a tap at both ends, and each pmos run has its own nwell (NBIAS, VREF or VDD). Their nets run on met2 tracks in a channel above and below each row, and a net on more than one track is joined by a met3 link left of the TAIL_GATE line. In each tail row the tail gates join in a bar above, on the TAIL_GATE line at the right, and the reference gates in a bar below, on the NBIAS line at the left. VAR_BIAS runs up the left side and EARLY_G up the right, both on met3 inside the rails, so that TP and TN see the same load, and under the varactors each crosses to a short line on the other side. The gate bypass switches sit between each gate resistor and these lines, in VDD wells of their own.

signoff/vco_core.toml signs off the core alone (DRC, LVS against the schematic, capacitance-only extraction and its loop gain at ss_cold). Its layout fault removes the via4 array that is the only link from the top plate of one varactor coupler unit to the TP trunk, which LVS must find. Magic's extraction writes each finger as its own device, so `make extracted` merges parallel MOS fingers into one device each and the varactor fingers of each side into one instance with m, names each merged device after its schematic instance, and keeps every wiring capacitor. The merge stops on any instance parameter that it does not carry over (m, mult, nrd and the like) and checks each merged device's total width and finger count against its schematic instance. A finger group that repeated schematic instances share out evenly, as the units of the MOS capacitor do, is split among them. The whole circuit's rows simulate that netlist. Folding the varactor matters most: its behavioural fingers took most of each transient's time, and one instance with m gives the same frequency within 5 kHz.

Each pair sits in a closed tap ring, of substrate tap round the NMOS pair and of n-well tap round the PMOS pair. The fixed capacitor is drawn as two halves, one in each MIM column, connected in anti-parallel, and each column holds one unit of the tail capacitor and one of VREF's, so no strap of one tank side crosses the core. Each bank switch has equal drain strips on its two sides. `make tank-capacitance` prints the extracted wiring capacitance of TP and of TN net by net and fails when their totals differ by more than 5%.

Extraction is capacitance-only, so the layout script writes the tank path of each side as a resistor tree (`build/layout/vco_core_tree.json`), and `make extracted` places it inside the merged core between each tank pin and its devices. A trunk segment that several device groups share appears once, and each group has its own branch: the drains and the gate bar of each pair, each half of the fixed capacitor, each coupler unit and each bank MIM unit, whose bottom plate reaches its switch through its own drawn path. Every metal, via and contact is counted with the kit's sheet and per-cut values, written as the kit's ngspice parameters, so each corner reads its own resistance and temperature coefficients. Licon to diffusion is counted at the kit's per-cut value, because the transistor models add no contact resistance with nrd and nrs at zero. A run of series resistors is summed into one resistor, which is exact at every temperature and leaves the transient about a hundred fewer nodes. Each pair's drain bands join their trunk blocks on met4. `tests/test_layout_paths.py` follows every pair drain strip from its own via stack through met2 to met4 to its trunk without the met1 gate bars, and on a copy with the via2 array of one band removed it finds exactly that band's strips open.

The branches from each tank pin to its devices, as the layout script writes them (`build/layout/vco_core_tree.txt`, layout of commit 9468883, the one of the CI run):

| branch | TP, tt | TN, tt | TP, ss_cold | TN, ss_cold |
|---|---|---|---|---|
| NMOS pair drains | 1.223 ohm | 1.223 ohm | 1.855 ohm | 1.855 ohm |
| NMOS pair gate bar | 2.336 ohm | 2.336 ohm | 3.080 ohm | 3.080 ohm |
| PMOS pair drains | 1.745 ohm | 1.743 ohm | 2.226 ohm | 2.223 ohm |
| PMOS pair gate bar | 1.013 ohm | 1.010 ohm | 1.285 ohm | 1.281 ohm |
| fixed MIM, half A | 0.239 ohm | 0.597 ohm | 0.221 ohm | 0.555 ohm |
| fixed MIM, half B | 0.614 ohm | 0.256 ohm | 0.570 ohm | 0.235 ohm |
| varactor coupler units | 0.294, 0.318 ohm | 0.294, 0.318 ohm | 0.287, 0.308 ohm | 0.287, 0.308 ohm |
| bank bit 2 units | 0.050 to 0.102 ohm | 0.052 to 0.103 ohm | 0.053 to 0.100 ohm | 0.056 to 0.103 ohm |
| bank bit 1 units | 0.117, 0.135 ohm | 0.119, 0.137 ohm | 0.112, 0.129 ohm | 0.116, 0.132 ohm |
| bank bit 0 unit | 0.178 ohm | 0.180 ohm | 0.167 ohm | 0.171 ohm |
| bank MIM bottom plate to its switch | 1.91 to 5.55 ohm | 1.82 to 6.07 ohm | 2.08 to 5.44 ohm | 2.00 to 5.91 ohm |

The pair branches are the largest because of their diffusion contacts, but each carries only its own device's current, while the tank capacitors' larger current flows through their own short branches. The lead from each core pin to its inductor port is 300 um of met5, 20 um wide (the kit's met5 model, 0.41 ohm at tt), in the top cell. The core-alone configuration signs off the same merged netlist, so its loop gain, too, is taken with the tree inside the core.

### Behavioural model

`model/gadrect_vco.va` gives the LO of every code as a phase integrated from the varactor's S-curve in VTUNE, with static pushing, a per-code LO amplitude and the supply current. Its parameters are fitted at each corner by the model bench from block runs of the whole circuit, and it is held to fresh transistor runs at VTUNE 0.8 V within 1.5%. The equations, the fit and the model's limits are in the datasheet, section "Behavioural model". A per-code quadratic, as first planned, missed the curve's shape and its Kvco by up to a factor of 2 (document "Design failures").

### Phase-noise estimate

The estimate adds two parts as powers. Fast sources (the pairs, the tail's harmonic noise, the bank switches and the tank loss) go through single-ended ISFs measured by charge kicks at TP and TN, and at the tail at tt (32 phases, kicks of both signs, 12 cycles apart, maxstep T/400, a reference run on the same breakpoints); at the other corners the tail's ISF is modelled from the tank nodes. Device noise comes from .noise at 16 instants of a cycle with every terminal of the probed devices held, the tail gates included. A device between nodes a and b sees the ISF difference of a and b. The bias sources (the reference device, the lifting resistor, the VREF resistor, the two filter resistors, the varactor gate resistors and the VTUNE feed) reach the frequency through the filtered nodes, so each one's term comes from a .noise run of the bias network at the cycle-mean operating point, with the pair's nodes held. Its output is the frequency's deviation K_tail·v(TAIL_GATE) + K_var·(v(GP) + v(GN))/2 + K_vref·v(VREF) + Kvco·v(VTUNE), made by a controlled source, so each path keeps its own filter at 100 kHz and 1 MHz and the paths of one source are summed before they are squared. The varactor part is read at the gates, because most of a gate resistor's noise does not reach VAR_BIAS. The VREF part is the unfiltered path through the off bank drains. K_tail, K_var and K_vref come from a current stepped both ways into each of the three nodes in the running circuit, over the nodes' measured changes in their cycle means, and are solved together, because a step at VREF also moves both filtered nodes and a step at one filtered node moves the other slightly. Kvco is a central difference of VTUNE, and the tail's baseband term a central difference of a current into the tail, each over 160 cycles. The bench prints the IBIAS pin's sensitivity at dc and at both offsets and the pin noise current that would give a term 10 dB under the estimate, because the estimate itself assumes a noiseless bench current. The tank-loss term takes the real part of the admittance across the tank nodes of the whole circuit less its pair, tail and bank switches. The bench fails on a negative term, on a negative flicker part larger than a millionth of the core's largest white density, when a current across the reference device in the running circuit and the weighted sum's dc transfer for it differ by more than 10%, when the VTUNE feed injection and Kvco times 1 kohm differ by more than 5%, and at tt on a tail check (the mean tail ISF against a dc current into the tail) outside a factor of 1.414. The baseline is the same netlist with each trap shorted, at equal current, referred to the class-F3 carrier by 20 log of the frequency ratio.
