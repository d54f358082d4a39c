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

RESULTS_TABLE

## Commands

`make run` builds the gm/ID tables and simulates the whole circuit at tt, printing its results table. `make test` runs the pytest suite, prints the tank's trap sweep, runs `signoff run` on every configuration in `signoff/` and prints the CPU time of each bench. `make tank` prints the trap sweep alone and `make tables` builds the gm/ID tables into `build/gmid/`.

## Tools

The flow needs ngspice, OpenVAF, Magic, netgen and `signoff`, and Python 3.11 with the packages in `requirements.txt` (installed by `.ci/run`). `signoff` is the project's sign-off tool: it runs the benches of `signoff/gadrect_vco.toml` at every corner and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Design

DESIGN_TEXT
