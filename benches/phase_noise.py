import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, netlist, phase_noise as pn  # noqa: E402
from gadrect.isf_runner import (Oscillator, injection_sensitivity, run_batch, run_cycle_noise,  # noqa: E402
                                run_isf, sample_cycle)
from gadrect.netlist import Role  # noqa: E402

START_CYCLES = 160
HARMONICS = 8
NOISE_POINTS = 16
FLAT_AT = 1e7
OFFSETS = {"100k": 1e5, "1m": 1e6}

# Every ISF is normalised to this charge (5.65 pF a side times a 0.45 V peak), and
# the kicks carry 1% of it. Gamma grows in proportion to it and every term goes as
# (gamma / q)^2, so neither the estimate nor the tail check depends on its value.
NORMALISING_CHARGE = 5.65e-12 * 0.45

TP, TN, TAIL = "xdut.tp", "xdut.tn", "xdut.xcore.tail"
CORE = "xdut.xcore"

# A device that is off for part of the cycle (an off bank switch all of it) reads a
# little more at FLAT_AT than at the offsets there, from noise that couples through its
# capacitances and rises with frequency. A flicker part below zero by up to this
# fraction of the core's largest white density is taken as zero, a size that cannot
# move any term; a larger one fails the bench.
FLICKER_FLOOR = 1e-6

# the tail ISF takes two of the seven ISF runs, so it is measured at tt only
TAIL_ISF_CORNERS = ("tt",)

# The tail check is there to catch a wrong normalisation (a factor of 2 in the kick
# charge or the normalising charge) or a swapped sign. A dc current also moves the
# varactor gates' bias, which settles over about 40 cycles, while the kicks are 12
# cycles apart, so the kicks see only part of that path. The bound sits at the
# geometric middle between agreement and a factor of 2.
TAIL_CHECK_RATIO = np.sqrt(2)

NFET, NFET_LVT, PFET_LVT = (f"sky130_fd_pr__{kind}" for kind in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"))
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"

# fast devices of vco_core by instance name, their model, and the nodes whose ISF
# difference each sees; a bank switch is taken between the tank nodes through its
# series mims, see bank_coupling
FAST = {
    "xmn1": (NFET_LVT, TP, TAIL),
    "xmn2": (NFET_LVT, TN, TAIL),
    "xmp1": (PFET_LVT, TP, "0"),
    "xmp2": (PFET_LVT, TN, "0"),
    "xmtail": (NFET, TAIL, "0"),
    **{f"xms{bit}": (NFET, TP, TN) for bit in range(3)},
}

# slow sources, a device by instance name or a resistor by the two nets it joins,
# each with the current step injected across it and the name of its term
SLOW_DEVICES = {"xmref": (NFET, 10e-6, "reference device"), "xmtail": (NFET, 100e-6, "tail baseband")}
SLOW_RESISTORS = {
    "xrref": (("ibias", "nbias"), 20e-6, "lifting resistor"),
    "xrvref": (("ibias", "vref"), 50e-6, "vref resistor"),
    "xrgp": (("vref", "gp"), 2e-6, "varactor gate p"),
    "xrgn": (("vref", "gn"), 2e-6, "varactor gate n"),
}
TUNE_FEED = ("rtune", "vtune", "tune", 1e3, 20e-6, "vtune feed")


@dataclass
class Source:
    """A noise source of the core: its devices, the flat nodes it touches
    (ground left out) and the two it sits between, current pushed into the first."""

    devices: list
    terminals: list
    ends: tuple


def core_sources(cells, stimuli):
    """Fast devices and slow sources of vco_core, with their flat nodes read from the netlist."""
    top = (circuit.ROOT / "cells" / "gadrect_vco.spice").read_text()
    try:
        flat = netlist.flat_names(cells + "\n" + top + "\n" + stimuli, CORE)
        groups = {name: netlist.named(cells, "vco_core", name) for name in FAST}
        groups.update({name: netlist.named(cells, "vco_core", name) for name in SLOW_DEVICES if name not in groups})
        resistors = {name: netlist.joining(cells, "vco_core", RESISTOR, nets)
                     for name, (nets, _, _) in SLOW_RESISTORS.items()}
    except netlist.NetlistError as error:
        raise SystemExit(f"noise devices: {error}") from None

    models = {**{name: model for name, (model, _, _) in FAST.items()},
              **{name: model for name, (model, _, _) in SLOW_DEVICES.items()}}
    for name, group in groups.items():
        wrong = [device.name for device in group if device.model != models[name].lower()]
        if wrong:
            raise SystemExit(f"noise devices: {', '.join(wrong)} are not {models[name]}")

    def source(group, ends):
        nodes = [flat(net) for net in netlist.terminals(group)]
        ends = [flat(net) for net in ends]
        if ends[0] == "0":
            ends.reverse()
        return Source(group, [node for node in dict.fromkeys(nodes) if node != "0"], tuple(ends))

    try:
        fast = {name: source(groups[name], netlist.ends(groups[name][0])) for name in FAST}
        slow = {name: source(groups[name], netlist.ends(groups[name][0])) for name in SLOW_DEVICES}
        slow.update({name: source(resistors[name], nets) for name, (nets, _, _) in SLOW_RESISTORS.items()})
    except netlist.NetlistError as error:
        raise SystemExit(f"noise devices: {error}") from None
    for name, item in {**fast, **slow}.items():
        count = len(item.devices)
        print(f"source {name}: {count} device{'s' * (count > 1)} between {item.ends[0]} and {item.ends[1]}, "
              f"holds {' '.join(item.terminals)}")
    return fast, slow


def held_nodes(sources):
    """Every non-ground node that the sources touch, each once."""
    return list(dict.fromkeys(node for source in sources for node in source.terminals))


def holding(nodes, values=None):
    """Voltage sources holding ``nodes``, at 0 V to be altered or at ``values``."""
    levels = values or [0.0] * len(nodes)
    return "\n".join(f"vhold{index} {node} 0 dc {level:.9e}" for index, (node, level) in enumerate(zip(nodes, levels)))


def main(label=""):
    name, vdd, folder = circuit.corner()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    four_kt = 4 * pn.BOLTZMANN * temperature
    header = circuit.signoff_header()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = folder / f"phase_noise{label}"
    start = START_CYCLES * circuit.PERIOD

    plain = circuit.stimuli(vdd, circuit.MID_CODE, 0.8)
    feed, feed_plus, feed_minus, feed_resistance, feed_step, feed_term = TUNE_FEED
    if not re.search(rf"^{feed} {feed_minus} {feed_plus} 1k$", plain, re.M):
        raise SystemExit(f"the bench's {feed} is not a 1 kohm resistor from {feed_minus} to {feed_plus}")
    fast, slow = core_sources(cells, plain)
    ends = {key: source.ends for key, source in slow.items()}
    ends[feed] = (feed_plus, feed_minus)
    injections = "\n".join(f"iinject_{key} {minus} {plus} dc 0" for key, (plus, minus) in ends.items())
    stimuli = plain + "\n" + injections
    oscillator = Oscillator(stimuli, header, circuit.TANK, start, circuit.PERIOD)

    # impulse sensitivity at the tank nodes, and at the tail where it is measured
    measured_tail = name in TAIL_ISF_CORNERS
    every_node = held_nodes(list(fast.values()) + list(slow.values()))
    saved = [f"v({node})" for node in every_node]
    run = run_isf(oscillator, [TP, TN] + [TAIL] * measured_tail, NORMALISING_CHARGE, folder / "isf",
                  save=saved, jobs=2, calibration_steps=200)
    carrier = 1 / run.period
    phases = run.isf[TP].phase
    for node, value in run.isf.items():
        print(f"isf {node}: rms {value.rms():.4f}, mean {value.mean():.5f}, even part {np.abs(value.even).max():.4f}")

    # device noise along one cycle, every terminal of each fast device held and the
    # tank removed, so that each probe reads its own device alone
    noise_phase = 2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    samples = sample_cycle(oscillator, run.reference, noise_phase, saved)
    fast_nodes = held_nodes(fast.values())
    forced = {f"vhold{index}": samples[f"v({node})"] for index, node in enumerate(fast_nodes)}
    bias = circuit.stimuli(vdd, circuit.MID_CODE, 0.8, noise=False)
    noise_header = header.replace(f".include {os.environ['SIGNOFF_NETLIST']}", "")
    probed_cells, probes = probe_sources(empty_tank(cells), fast)
    frequencies = [OFFSETS["100k"], OFFSETS["1m"], FLAT_AT, carrier]
    density = run_cycle_noise(bias + "\n" + holding(fast_nodes), noise_header + "\n" + probed_cells, forced,
                              list(probes.values()), frequencies, folder / "noise")
    density = {device: density[probe] for device, probe in probes.items()}

    # bias sources at the cycle's mean operating point
    static = {key: source for key, source in slow.items() if key not in fast}
    means = [pn.periodic_mean(noise_phase, samples[f"v({node})"]) for node in every_node]
    probed_cells, static_probes = probe_sources(empty_tank(cells), static)
    static_density = run_cycle_noise(bias + "\n" + holding(every_node), noise_header + "\n" + probed_cells,
                                     {f"vhold{index}": [value] for index, value in enumerate(means)},
                                     list(static_probes.values()), list(OFFSETS.values()), folder / "bias_noise")
    static_density = {key: static_density[probe][0] for key, probe in static_probes.items()}

    # isf of each node at the noise phases; the tail's modelled where it is not measured
    at_noise = {node: pn.periodic_interpolate(phases, value.gamma, noise_phase, HARMONICS)
                for node, value in run.isf.items()}
    white = {device: density[device][:, 3] for device in fast}
    share = white["xmn1"] / (white["xmn1"] + white["xmn2"])
    modelled_tail = pn.tail_isf_model(at_noise[TP], at_noise[TN], share)
    if not measured_tail:
        at_noise[TAIL] = modelled_tail
        print(f"isf {TAIL}: modelled from the tank nodes at {name}, rms "
              f"{np.sqrt(pn.periodic_mean(noise_phase, modelled_tail ** 2)):.4f}, "
              f"mean {pn.periodic_mean(noise_phase, modelled_tail):.5f}")

    terms = {offset: {} for offset in OFFSETS}
    coupling = bank_coupling(cells)
    floor = FLICKER_FLOOR * max(density[device][:, 2].max() for device in fast)
    for device in fast:
        for offset, (white_term, flicker_term) in fast_terms(device, density[device], at_noise, noise_phase,
                                                             frequencies, carrier, coupling, four_kt,
                                                             floor).items():
            terms[offset][f"{device} white"] = white_term
            if flicker_term is not None:
                terms[offset][f"{device} flicker"] = flicker_term

    if measured_tail:
        # the tail model that stands in at the other corners, against the measurement
        compared = dict(at_noise, **{TAIL: modelled_tail})
        for device in ("xmtail", "xmn1", "xmn2"):
            model = fast_terms(device, density[device], compared, noise_phase, frequencies, carrier, coupling,
                               four_kt, floor)["1m"][0]
            print(f"tail model: {device} white at 1m {pn.dbc(model):.1f} dBc/Hz modelled, "
                  f"{pn.dbc(terms['1m'][device + ' white']):.1f} measured")
        print(f"tail model: rms {np.sqrt(pn.periodic_mean(noise_phase, modelled_tail ** 2)):.4f} against "
              f"{run.isf[TAIL].rms():.4f}, mean {pn.periodic_mean(noise_phase, modelled_tail):.5f} against "
              f"{run.isf[TAIL].mean():.5f}")

    # tank loss from its own admittance
    conductance = tank_conductance(header, carrier, folder)
    gamma = pn.effective_isf({node: value.gamma for node, value in run.isf.items()}, TP, TN)
    for offset, hertz in OFFSETS.items():
        terms[offset]["tank loss"] = pn.phase_noise(pn.periodic_mean(phases, gamma ** 2) * four_kt * conductance,
                                                    NORMALISING_CHARGE, hertz)

    # slow sources through a current injected across each, every path at once
    steady = Oscillator(stimuli, header, circuit.TANK, 0.0, circuit.PERIOD)
    steps = {f"iinject_{key}": SLOW_DEVICES.get(key, SLOW_RESISTORS.get(key))[1] for key in slow}
    steps[f"iinject_{feed}"] = feed_step
    found, reference = injection_sensitivity(steady, steps, folder / "injection", cycles=80, stop_cycles=200,
                                             steps_per_cycle=100, jobs=2)
    sensitivity = {key: found[f"iinject_{key}"] for key in ends}

    slow_density = {key: own_density(key, density[key][:, :2].mean(axis=0) if key in fast else static_density[key])
                    for key in slow}
    slow_density[feed] = np.full(2, four_kt / feed_resistance)
    names = {**{key: term for key, (_, _, term) in SLOW_DEVICES.items()},
             **{key: term for key, (_, _, term) in SLOW_RESISTORS.items()}, feed: feed_term}
    for key, k_current in sensitivity.items():
        near, far = slow_density[key]
        resistance = f", {four_kt / far:.0f} ohm" if key in SLOW_RESISTORS else ""
        print(f"sensitivity {key} ({names[key]}) {k_current / 1e9:.4f} MHz/mA, density "
              f"{near:.3e} A^2/Hz at 100k, {far:.3e} at 1m{resistance}")
        for column, (offset, hertz) in enumerate(OFFSETS.items()):
            terms[offset][names[key]] = pn.slow_source(k_current, slow_density[key][column], hertz)

    print(f"carrier {carrier / 1e6:.2f} MHz at {name}, {reference / 1e6:.2f} MHz in the injection reference")

    # tail check: a dc current into the tail moves the frequency by mean(gamma) i / (2 pi q)
    if measured_tail:
        check_tail(run.isf[TAIL].mean(), sensitivity["xmtail"])
    else:
        print(f"tail check: no tail ISF at {name}")

    return carrier, totals(terms), terms


def check_tail(mean_gamma, measured):
    """Mean tail ISF against the frequency step of a dc current into the tail."""
    predicted = mean_gamma / (2 * np.pi * NORMALISING_CHARGE)
    try:
        agreement = pn.tail_check(predicted, measured, TAIL_CHECK_RATIO)
    except pn.EstimateError as error:
        raise SystemExit(f"tail check: {error}") from None
    print(f"tail check: mean gamma predicts {predicted / 1e9:.3f} MHz/mA, a dc current gives "
          f"{measured / 1e9:.3f} MHz/mA, ratio {agreement:.3f} within {TAIL_CHECK_RATIO:.3f}")
    return agreement


def totals(terms):
    """{offset: total dBc/Hz}, every term printed, largest first."""
    results = {}
    for offset in OFFSETS:
        try:
            total, parts = pn.combine(terms[offset])
        except pn.EstimateError as error:
            raise SystemExit(f"terms at {offset}: {error}") from None
        results[offset] = total
        for term, value in sorted(parts.items(), key=lambda item: -item[1]):
            print(f"term at {offset}: {term} {value:.1f} dBc/Hz")
    return results


def fast_terms(device, density, isf, noise_phase, frequencies, carrier, coupling, four_kt, floor=0.0):
    """{offset: (white term, flicker term or None)} of one fast device from its own noise."""
    _, node_a, node_b = FAST[device]
    white = density[:, 3]
    if device in coupling:
        # a switch's noise reaches the tank through its two series mims, so only
        # the share that its own resistance does not shunt counts
        resistance = four_kt / density[:, 2]
        reactance = 2 / (2 * np.pi * carrier * coupling[device])
        white = white * resistance ** 2 / (resistance ** 2 + reactance ** 2)
    gamma = pn.effective_isf(isf, node_a, node_b)
    if device == "xmtail":
        # the tail's baseband noise is a slow source, so only its harmonic part counts here
        gamma = gamma - pn.periodic_mean(noise_phase, gamma)
    white_density = pn.white_density(noise_phase, gamma, white)

    terms = {}
    for offset, hertz in OFFSETS.items():
        white_term = pn.phase_noise(white_density, NORMALISING_CHARGE, hertz)
        if device == "xmtail":
            terms[offset] = (white_term, None)
            continue
        try:
            flicker = pn.flicker_part(density[:, frequencies.index(hertz)], density[:, 2], floor=floor)
        except pn.EstimateError as error:
            raise SystemExit(f"{device} at {offset}: {error}") from None
        terms[offset] = (white_term, pn.phase_noise(pn.flicker_density(noise_phase, gamma, flicker),
                                                    NORMALISING_CHARGE, hertz))
    return terms


def own_density(key, values):
    """A slow source's density at both offsets, which must show noise."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(OFFSETS),) or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise SystemExit(f"{key} shows no noise: {values} A^2/Hz")
    return values


def probe_sources(cells, sources):
    """Put a 0 V probe in series with each source of the core, all its fingers at once."""
    try:
        probed, found = netlist.insert_group_probes(cells, "vco_core", {key: item.devices
                                                                        for key, item in sources.items()})
    except netlist.NetlistError as error:
        raise SystemExit(f"noise probes: {error}") from None
    return probed, {key: f"v.{CORE}.{probe}" for key, (probe, _) in found.items()}


def replace_tank(cells, body=""):
    """The cell netlist with the body of vco_tank replaced, its ports kept."""
    block = re.compile(r"^(\.subckt\s+vco_tank\b[^\n]*\n).*?(^\.ends\b)", re.S | re.M | re.I)
    if len(block.findall(cells)) != 1:
        raise SystemExit("the cell netlist holds no single vco_tank")
    return block.sub(lambda match: match.group(1) + body + match.group(2), cells)


def empty_tank(cells):
    return replace_tank(cells)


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
