# gadrect-vco

gadrect-vco is a 1.6 GHz LC VCO hard block on SKY130 for the frequency synthesizer of a GNSS L1 receiver. It drives the LO port of a passive mixer. A complementary cross-coupled pair drives a class-F3 tank: a parallel trap in series with each main inductor adds a second resonance near three times the carrier, so the tank voltage is squared up and the pair spends less of each cycle in triode, where it injects most of its noise (Kim et al., "A Low Phase Noise LC VCO in 65 nm CMOS Process Using Rectangular Switching Technique", section II). Tuning is coarse by a 3-bit MIM bank on static pins and fine by an AC-coupled MOS varactor on VTUNE. A CML buffer AC-couples the LO to the mixer's switch gates.

Every block is first-cut transistors and is simulated as a schematic. The core is not drawn yet, so no figure below comes from an extracted layout.

```
 IBIAS ─► bias: 8:1 NMOS mirror, VREF ──┐
 VTUNE ─► varactor pair (AC-coupled) ───┤  vco_core                vco_tank (lumped)
 B2..B0 ► 3-bit MIM bank, NMOS switches ┼─ TP / TN ── L1 ─ (Lt ∥ Ct) ─ CT ─ (Lt ∥ Ct) ─ L1 ──
          lvt PMOS / NMOS cross pairs   │
                                        └─ NBIAS ─► lo_buffer (CML, 2 mA) ─ MIM ─► LOP / LON
                                                                 VLOB ─ bias ─┘
```

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core and buffer |
| VSS | ground | 0 V | |
| IBIAS | input | 500 uA | bench current into a diode-connected NMOS, drawn from VDD |
| VTUNE | input | 0.3 to 1.3 V | varactor wells, high impedance; frequency rises with VTUNE |
| B2 B1 B0 | input | 0 or VDD | static bank code, B2 is the MSB; a set bit adds capacitance; each pin draws 17 uA when high |
| LOP LON | output | at least 600 mVpp differential | AC-coupled through MIM to the mixer's switch gates |
| VLOB | input | mixer source level plus one threshold | DC level of LOP and LON, supplied by the mixer through 11 kohm per side |

The IP has no logic. The bank bits are static pins, so there is no SystemVerilog, no digital flow and no logic fault.

## Results

All figures are from the schematic (no layout is drawn yet) and come from one `signoff run signoff/gadrect_vco.toml` of this netlist, the same run that CI makes. Phase noise is an estimate from ISFs and .noise (see the design section), never a measurement.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| LO frequency, mid code, VTUNE 0.8 V (main_tt) | 1550 to 1650 MHz | 1585.4 | | | | met |
| coverage margin of 1550 to 1650 MHz (coverage) | at least 0 MHz | 8.4 | 1.8 | 5.0 | 12.2 | met |
| phase noise at 1 MHz, estimate (pn_1m) | at most -115 dBc/Hz | -119.0 | -121.7 | -121.2 | -116.3 | met |
| phase noise at 1 MHz, estimate, stretch | at most -122 dBc/Hz | -119.0 | | | | missed, gates nothing |
| 100 kHz gain over the baseline, estimate (pn_gain_100k) | at least 4 dB | -7.4 | | | | unmet, pending |
| 100 kHz gain over the baseline, stretch | at least 8 dB | -7.4 | | | | missed, gates nothing |
| start-up t90 from the supply step (startup) | at most 300 ns | 31.1 | 53.3 | 39.4 | 24.2 | met |
| start-up t90, 8 mismatch samples (startup_mismatch) | at most 300 ns | | 54.1 worst | 42.5 worst | | met |
| LO swing at the mixer's gates (lo_swing) | at least 600 mVpp | 1474 | 1584 | 1600 | 1283 | met |
| supply pushing, mid code (pushing) | at most 40 MHz/V | 0.9 | 2.9 | 6.0 | 0.3 | met |
| supply current, core and buffer (supply_current) | at most 11 mA | 6.67 | | | | met |
| Verilog-A model against the core (model_agreement) | at most 1.5% | | | | | model not built, pending |
| largest MOS terminal-pair voltage (device_voltage, own row) | at most 1.98 V | 1.800 | 1.648 | 1.731 | 1.980 | met |
| mixer switch on-resistance at its gate peak (lo_switch_on, own row) | at most 200 ohm | 93 | 101 | 70 | 93 | met |
| mixer switch off-resistance at its gate trough (lo_switch_off, own row) | at least 10 kohm | 2.9 M | 7.5 M | 17.5 M | 42.6 M | met |
| core loop gain at 1.57 V (loop_gain, own row) | at least 2 | | | 2.69 | | met |

The verdict of that run is SIGNOFF OPEN: every failing item is on `signoff/pending`. The ff_cold device voltage (1.9797 V) is the static gate of a bank inverter at the supply itself.

## Commands

`make run` builds the gm/ID tables and simulates the whole circuit at tt, printing its results table. `make test` runs the pytest suite, prints the tank's trap sweep, runs `signoff run` on every configuration in `signoff/` and prints the CPU time of each bench. `make tank` prints the trap sweep alone, `make buffer` runs the buffer's block bench at tt, and `make tables` builds the gm/ID tables into `build/gmid/`.

## Tools

The flow needs ngspice, OpenVAF, Magic, netgen and `signoff`, and Python 3.11 with the packages in `requirements.txt` (installed by `.ci/run`). `signoff` is the project's sign-off tool: it runs the benches of `signoff/gadrect_vco.toml` at every corner and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Design

### Core

The pair is complementary. Both halves use the low-threshold flavours (nfet_01v8_lvt at L 0.15 um, pfet_01v8_lvt at L 0.35 um), because the standard devices need more than 1.62 V of stacked gate drive at ss and -40 C. The tail is an nfet_01v8 of L 2 um mirrored 8:1 from the 500 uA bench current (4 mA), with a 2 pF MIM on its drain. The long tail and reference keep their flicker low, because the tail current reaches the frequency through AM-to-FM conversion and is the largest slow source of the estimate. There is no gate filter in the mirror, so the bias follows the supply step within the start-up budget.

VREF is the IBIAS pin seen through a small poly resistor, about 1.0 V and independent of VDD. It biases the varactor gates through 5.4 kohm and the off-state bank drains through inverters powered from VREF, so no bank switch ever sees the supply plus the tank swing. Each switch gate is driven at 0.95 of its bit level through a MIM-bypassed divider, because overlap capacitance otherwise lifts a gate tied to the pin above the supply.

### Tank and trap

Each side of the tank is a main inductor in series with a trap, a second inductor in parallel with a MIM, resonating at 1.5 f0 (2.4 GHz). The inductors are the lumped model `ind_q8` with Q of 8 at both f0 and 3 f0. A lossy AC sweep of the trap from 1.3 to 2.0 f0 (`make tank`) gives these differential impedances at mid code:

| trap at | Z(f0), differential | Z(3 f0) / Z(f0) |
|---|---|---|
| 1.3 f0 | 130 ohm | 0.39 |
| 1.4 f0 | 156 ohm | 0.28 |
| 1.5 f0 | 177 ohm | 0.21 |
| 1.6 f0 | 194 ohm | 0.16 |
| 1.8 f0 | 220 ohm | 0.11 |
| 2.0 f0 | 239 ohm | 0.08 |

With the trap at 1.5 f0, the ratio taken at three times the tank's own peak falls from 0.27 at the top of the band (4.3 pF a side) to 0.12 at the bottom (7.1 pF), because the trap does not track the bank.

The trap at 1.5 f0 is the lowest that the tank's budget allows. Against a trap at 2 f0 it raises the third-harmonic ratio from 0.08 to 0.21, which is what squares the tank voltage, for a Z(f0) of 177 ohm instead of 239 ohm. A trap at 1.3 f0 would give 0.39 but cut Z(f0) to 130 ohm and need a capacitance ratio of 2.2 over the band, because L_eff then rises steeply with frequency. Even at 1.5 f0 the band from 1461 to 1742 MHz needs 4.22 to 7.44 pF a side, a ratio of 1.76 rather than the 1.65 of the first estimate, so the bank and varactor are sized for that.

### Tuning

The bank steps about 40 MHz a code with a 0.45 pF LSB a side, and the varactor (cap_var_lvt behind 2.9 pF couplers, wells on VTUNE) spans 1.5 bank steps at tt but only 1.1 at ss_hot, short of the 1.4 steps that the plan budgets, so the coverage margin there is 1.8 MHz. Frequency rises with VTUNE and falls with the code. At tt the codes run from 1457 MHz (code 7, 0.3 V) to 1767 MHz (code 0, 1.3 V).

### Buffer and LO port

The buffer is an NMOS differential pair with res_high_po loads and a 4:1 tail from NBIAS. Its inputs are AC-coupled from the tank and biased from a replica of the pair, and its outputs are AC-coupled through MIM to the mixer's switch gates. The gates are biased from VLOB, which the mixer supplies at its source level plus one threshold, because a level tied to VDD cannot both turn the switches on at 1.62 V and off at 1.98 V.

### Phase-noise estimate

The estimate adds two parts as powers. Fast sources (the pairs, the tail's harmonic noise, the bank switches and the tank loss) go through single-ended ISFs measured by charge kicks at TP, TN and the tail (32 phases, kicks of both signs, 12 cycles apart, maxstep T/400, a reference run on the same breakpoints), and device noise from .noise at 16 instants of a cycle with every terminal of the probed devices held. A device between nodes a and b sees the ISF difference of a and b. Slow sources (VTUNE through its 1 kohm feed, each varactor gate resistor, the tail current and VREF) go through their measured frequency sensitivity as K² S / (2 Δf²). The baseline is the same netlist with each trap shorted, at equal current, referred to the class-F3 carrier by 20 log of the frequency ratio.
