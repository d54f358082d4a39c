import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, measure, netlist, phase_noise as pn  # noqa: E402
from gadrect.isf_runner import (Oscillator, frequency_sensitivity, node_noise, run_batch,  # noqa: E402
                                run_cycle_noise, run_isf, sample_cycle, transient_deck)
from gadrect.netlist import Role  # noqa: E402

START_CYCLES = 160
HARMONICS = 8
NOISE_POINTS = 16
FLAT_AT = 1e7
OFFSETS = {"1m": 1e6, "100k": 1e5}

# 5.65 pF a side times a 0.45 V single-ended peak; every ISF is normalised to it
Q_MAX = 5.65e-12 * 0.45

TP, TN, TAIL = "xdut.tp", "xdut.tn", "xdut.xcore.tail"

# every terminal of a probed device is held, so its probe reads its own noise alone
HELD = (TP, TN, TAIL) + tuple(f"xdut.xcore.d{bit}{side}" for bit in range(3) for side in "pn")

# each noise device of the core by its kind and nets inside vco_core, so that the
# fingers of an extracted device count as one, and the nodes whose isf difference
# it sees; a bank switch is taken between the tank nodes through its series mims,
# see bank_coupling
NFET, NFET_LVT, PFET_LVT = (f"sky130_fd_pr__{kind}" for kind in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"))
MIM = "sky130_fd_pr__cap_mim_m3_1"
DEVICES = {
    "xmn1": (Role(NFET_LVT, "tp", "tail", gate="tn"), (TP, TAIL)),
    "xmn2": (Role(NFET_LVT, "tn", "tail", gate="tp"), (TN, TAIL)),
    "xmp1": (Role(PFET_LVT, "tp", "vdd", gate="tn"), (TP, "0")),
    "xmp2": (Role(PFET_LVT, "tn", "vdd", gate="tp"), (TN, "0")),
    "xmtail": (Role(NFET, "tail", "vss", gate="nbias"), (TAIL, "0")),
    **{f"xms{bit}": (Role(NFET, f"d{bit}p", f"d{bit}n", gate=f"g{bit}"), (TP, TN)) for bit in range(3)},
}

# injection points of the slow sources
INJECT = {"igate_p": "xdut.xcore.gp", "igate_n": "xdut.xcore.gn", "itail": TAIL, "ivref": "xdut.vref"}
STEPS = {"igate_p": 2e-6, "igate_n": 2e-6, "itail": 100e-6, "ivref": 20e-6}
VTUNE_STEP = 0.05
TUNE_RESISTOR = 1e3


def main(label=""):
    name, vdd, folder = circuit.corner()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    four_kt = 4 * pn.BOLTZMANN * temperature
    header = circuit.signoff_header()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = folder / f"phase_noise{label}"
    start = START_CYCLES * circuit.PERIOD

    injections = "\n".join(f"{source} 0 {node} dc 0" for source, node in INJECT.items())
    stimuli = circuit.stimuli(vdd, circuit.MID_CODE, 0.8) + "\n" + injections
    oscillator = Oscillator(stimuli, header, circuit.TANK, start, circuit.PERIOD)

    # impulse sensitivity at the tank nodes and the tail
    saved = [f"v({node})" for node in HELD]
    run = run_isf(oscillator, [TP, TN, TAIL], Q_MAX, folder / "isf", save=saved, jobs=2)
    carrier = 1 / run.period
    isf = {node: value.gamma for node, value in run.isf.items()}
    phases = run.isf[TP].phase
    for node, value in run.isf.items():
        print(f"isf {node}: rms {value.rms():.4f}, mean {value.mean():.5f}, even part {np.abs(value.even).max():.4f}")

    # device noise along one cycle, tank removed so that the held nodes are not shorted
    noise_phase = 2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    held = sample_cycle(oscillator, run.reference, noise_phase, saved)
    forced = {f"vhold{index}": held[vector] for index, vector in enumerate(saved)}
    holding = "\n".join(f"vhold{index} {node} 0 dc 0" for index, node in enumerate(HELD))
    probed_cells, probes = probe_devices(empty_tank(cells))
    noise_netlist = circuit.stimuli(vdd, circuit.MID_CODE, 0.8, noise=False) + "\n" + holding
    noise_header = header.replace(f".include {os.environ['SIGNOFF_NETLIST']}", "")
    frequencies = [OFFSETS["100k"], OFFSETS["1m"], FLAT_AT, carrier]
    density = run_cycle_noise(noise_netlist, noise_header + "\n" + probed_cells, forced, list(probes.values()),
                              frequencies, folder / "noise")

    terms = {offset: {} for offset in OFFSETS}
    coupling = bank_coupling(cells)
    for device, (_, (node_a, node_b)) in DEVICES.items():
        probe = density[probes[device]]
        white = probe[:, 3]
        if device in coupling:
            # a switch's noise reaches the tank through its two series mims, so only
            # the share that its own resistance does not shunt counts
            resistance = four_kt / probe[:, 2]
            reactance = 2 / (2 * np.pi * carrier * coupling[device])
            white = white * resistance ** 2 / (resistance ** 2 + reactance ** 2)

        # kick phases can bunch where the period drifts, so the fit keeps
        # to eight harmonics instead of the most the samples allow
        gamma = pn.effective_isf(isf, node_a, node_b)
        at_noise = pn.periodic_interpolate(phases, gamma, noise_phase, HARMONICS)
        if device == "xmtail":
            # the tail's baseband noise is a slow source below, so only its
            # harmonic part counts here
            at_noise = at_noise - pn.periodic_mean(noise_phase, at_noise)
        white_density = pn.white_density(noise_phase, at_noise, white)

        for offset, hertz in OFFSETS.items():
            terms[offset][f"{device} white"] = pn.phase_noise(white_density, Q_MAX, hertz)
            if device == "xmtail":
                continue
            # noise of the bank gate dividers reaches a drain through its overlap
            # capacitance and rises with frequency, so the flicker part is taken
            # against the flat 10 MHz density, not against the carrier's
            flicker = np.maximum(probe[:, frequencies.index(hertz)] - probe[:, 2], 0.0)
            terms[offset][f"{device} flicker"] = pn.phase_noise(pn.flicker_density(noise_phase, at_noise, flicker),
                                                                Q_MAX, hertz)

    # tank loss from its own admittance
    conductance = tank_conductance(header, carrier, folder)
    gamma = pn.effective_isf(isf, TP, TN)
    for offset, hertz in OFFSETS.items():
        terms[offset]["tank loss"] = pn.phase_noise(pn.periodic_mean(phases, gamma ** 2) * four_kt * conductance,
                                                    Q_MAX, hertz)

    # slow sources through their measured frequency sensitivity
    sensitivity = {}
    steady = Oscillator(stimuli, header, circuit.TANK, 0.0, circuit.PERIOD)
    k_tune, *_ = frequency_sensitivity(steady, "vtune", 0.8, VTUNE_STEP, folder / "k_vtune", cycles=100,
                                       stop_cycles=250, steps_per_cycle=100, jobs=2)
    sensitivity["vtune"] = k_tune
    for source, step in STEPS.items():
        node = INJECT[source]
        k_current, volts = current_sensitivity(steady, source, node, step, folder / f"k_{source}")
        # the gate and vref terms divide by the node's resistance; the tail term
        # uses its current sensitivity alone, and the tail's cycle-averaged level
        # can fall as current is added, because the larger swing pulls it down
        if volts <= 0 and source != "itail":
            raise SystemExit(f"{node}: dc resistance {volts} ohm is not positive")
        sensitivity[source] = (k_current, volts)

    tail_density = {hertz: density[probes["xmtail"]][:, frequencies.index(hertz)].mean() for hertz in OFFSETS.values()}
    mean_holding = "\n".join(f"vhold{index} {node} 0 dc {np.mean(held[vector]):.9e}"
                             for index, (node, vector) in enumerate(zip(HELD, saved)))
    vref_density = node_noise(circuit.stimuli(vdd, circuit.MID_CODE, 0.8, noise=False) + "\n" + mean_holding,
                              noise_header + "\n" + empty_tank(cells), "xdut.vref", list(OFFSETS.values()),
                              folder / "vref")
    for offset, hertz in OFFSETS.items():
        terms[offset]["vtune feed"] = pn.slow_source(k_tune, four_kt * TUNE_RESISTOR, hertz)
        for side in ("p", "n"):
            k_current, resistance = sensitivity[f"igate_{side}"]
            terms[offset][f"varactor gate {side}"] = pn.slow_source(k_current, four_kt / resistance, hertz)
        terms[offset]["tail current"] = pn.slow_source(sensitivity["itail"][0], tail_density[hertz], hertz)
        k_vref = sensitivity["ivref"][0] / sensitivity["ivref"][1]
        column = list(OFFSETS.values()).index(hertz)
        terms[offset]["vref"] = pn.slow_source(k_vref, vref_density[column], hertz)

    # tail check: a dc current into the tail moves the frequency by mean(gamma) i / (2 pi q_max)
    predicted = run.isf[TAIL].mean() / (2 * np.pi * Q_MAX)
    print(f"tail check: mean gamma predicts {predicted / 1e9:.3f} MHz/mA, "
          f"a dc current gives {sensitivity['itail'][0] / 1e9:.3f} MHz/mA")
    print(f"carrier {carrier / 1e6:.2f} MHz at {name}")
    print(f"sensitivity vtune {sensitivity['vtune'] / 1e6:.2f} MHz/V")
    for source in STEPS:
        k_current, resistance = sensitivity[source]
        print(f"sensitivity {source} {k_current / 1e9:.4f} MHz/mA into {resistance:.0f} ohm, "
              f"{k_current / resistance / 1e6:.2f} MHz/V")

    results = {}
    for offset, hertz in OFFSETS.items():
        total, parts = pn.combine(terms[offset])
        results[offset] = total
        for term, value in sorted(parts.items(), key=lambda item: -item[1]):
            print(f"term at {offset}: {term} {value:.1f} dBc/Hz")
    return carrier, results, terms


def current_sensitivity(oscillator, source, node, step, folder):
    """Hz per ampere of a dc current into ``node``, and the node's dc resistance."""
    stop = 250 * circuit.PERIOD
    vector = f"v({node})"
    decks = {}
    for label, value in (("low", -step), ("high", step)):
        decks[label] = transient_deck(f"{source} at {value}", oscillator, "", stop, circuit.STEP,
                                      oscillator.vectors() + [vector], f"alter {source} dc = {value:.6e}")
    waves, _ = run_batch(folder, decks, 2, stop)
    frequency = {}
    level = {}
    for label, wave in waves.items():
        signal = oscillator.signal(wave)
        frequency[label] = measure.frequency(wave["time"], signal, "rise", 100)
        level[label] = measure.cycle_average(wave["time"], wave[vector], signal, "rise", 100)
    sensitivity = (frequency["high"] - frequency["low"]) / (2 * step)
    resistance = (level["high"] - level["low"]) / (2 * step)
    return sensitivity, resistance


def replace_tank(cells, body=""):
    """The cell netlist with the body of vco_tank replaced, its ports kept."""
    block = re.compile(r"^(\.subckt\s+vco_tank\b[^\n]*\n).*?(^\.ends\b)", re.S | re.M | re.I)
    if len(block.findall(cells)) != 1:
        raise SystemExit("the cell netlist holds no single vco_tank")
    return block.sub(lambda match: match.group(1) + body + match.group(2), cells)


def empty_tank(cells):
    return replace_tank(cells)


def probe_devices(cells):
    """Put a 0 V probe in series with each noise device of the core, all its fingers at once."""
    roles = {device: role for device, (role, _) in DEVICES.items()}
    try:
        probed, sources = netlist.insert_probes(cells, "vco_core", roles)
        groups = netlist.find(cells, "vco_core", roles)
    except netlist.NetlistError as error:
        raise SystemExit(f"noise devices: {error}") from None
    for device, group in groups.items():
        width = sum(float(part.parameters.get("w", "nan")) * float(part.parameters.get("m", 1)) for part in group)
        print(f"probe {device}: {len(group)} device{'s' * (len(group) > 1)}, w {width:g} um")
    return probed, {device: f"v.xdut.xcore.{source}" for device, source in sources.items()}


def bank_coupling(cells):
    """Series mim of each bank switch (one side), summed over its units."""
    coupling = {}
    for bit in range(3):
        # the merged extraction puts each plate on a node of its own behind the drawn path
        plate = f"d{bit}p_plate" if re.search(rf"\bd{bit}p_plate\b", cells, re.I) else f"d{bit}p"
        role = Role(MIM, "tp", plate)
        try:
            units = netlist.find(cells, "vco_core", {"mim": role})["mim"]
            coupling[f"xms{bit}"] = sum(netlist.capacitance(unit) for unit in units)
        except netlist.NetlistError as error:
            raise SystemExit(f"bank bit {bit}: {error}") from None
    return coupling


def tank_conductance(header, carrier, folder):
    """Real part of the tank's differential admittance at the carrier."""
    lines = ["* tank admittance", header, "xtank a b vco_tank", "rfloat b 0 1g", "idrive b a dc 0 ac 1",
             ".control", "set num_threads=1", f"ac lin 1 {carrier:.9e} {carrier:.9e}", "let z = v(a) - v(b)",
             "let g = real(1 / z)", "print g", ".endc", ".end"]
    folder = folder / "tank"
    run_batch(folder, {"tank": "\n".join(lines)}, 1)
    text = (folder / "tank.log").read_text()
    found = re.search(r"^g\s*=\s*(\S+)", text, re.M)
    if not found:
        raise SystemExit(f"tank admittance not found in {folder / 'tank.log'}")
    return float(found.group(1))


if __name__ == "__main__":
    carrier, results, _ = main()
    print(f"pn1m_dbc = {results['1m']:.2f}")
    print(f"pn100k_dbc = {results['100k']:.2f}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")
