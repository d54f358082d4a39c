import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, netlist, phase_noise as pn  # noqa: E402
from gadrect.bias_noise import dc_transfers, weighted_noise, within  # noqa: E402
from gadrect.isf_runner import (Oscillator, SimulationError, central_sensitivity, run_batch,  # noqa: E402
                                run_cycle_noise, run_isf, sample_cycle)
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

NFET, NFET_LVT, PFET, PFET_LVT = (f"sky130_fd_pr__{kind}" for kind in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8",
                                                                        "pfet_01v8_lvt"))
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

# bias sources, a device by instance name or a resistor by the two nets it joins, with
# the name of its term
BIAS_DEVICES = {
    "xmref": (NFET, "reference device"),
    "xmft": (PFET, "tail gate filter"),
    "xmfv": (PFET_LVT, "varactor bias filter"),
}
BIAS_RESISTORS = {
    "xrref": (("ibias", "nbias"), "lifting resistor"),
    "xrvref": (("ibias", "vref"), "vref resistor"),
    "xrgp": (("var_bias", "gp"), "varactor gate p"),
    "xrgn": (("var_bias", "gn"), "varactor gate n"),
}
OTHER_BIAS = "other bias devices"

# nodes of vco_core stepped in the running circuit, by the part of the weighted sum
# that they carry: the two filtered nodes, and VREF, which reaches the tank through
# the off bank drains that hang on it without a filter
STEPPED = {"tail": "tail_gate", "varactor": "var_bias", "vref": "vref"}
VARACTOR_GATES = ("gp", "gn")

# Each node is stepped by a current that moves it about this much, sized from its dc
# resistance in the bias network. The move itself is measured.
NODE_STEP = 5e-3

# central steps in the running circuit
TAIL_STEP = 100e-6
REFERENCE_STEP = 10e-6
FEED_STEP = 10e-6
TUNE_LEVEL, TUNE_STEP = 0.8, 10e-3
SENSITIVITY_CYCLES = 160
SENSITIVITY_STOP = 280

TUNE_FEED = ("rtune", "vtune", "tune", 1e3, "vtune feed")
PIN = "ibias"

REFERENCE_CLOSURE = 0.10
FEED_CLOSURE = 0.05
PIN_MARGIN_DB = 10


@dataclass
class Source:
    """A noise source of the core: its devices, the flat nodes it touches
    (ground left out) and the two it sits between, current pushed into the first."""

    devices: list
    terminals: list
    ends: tuple


def core_sources(cells, stimuli):
    """Fast devices and bias sources of vco_core, with their flat nodes read from the netlist."""
    top = (circuit.ROOT / "cells" / "gadrect_vco.spice").read_text()
    try:
        flat = netlist.flat_names(cells + "\n" + top + "\n" + stimuli, CORE)
        groups = {name: netlist.named(cells, "vco_core", name) for name in list(FAST) + list(BIAS_DEVICES)}
        groups.update({name: netlist.joining(cells, "vco_core", RESISTOR, nets)
                       for name, (nets, _) in BIAS_RESISTORS.items()})
    except netlist.NetlistError as error:
        raise SystemExit(f"noise devices: {error}") from None

    models = {**{name: model for name, (model, _, _) in FAST.items()},
              **{name: model for name, (model, _) in BIAS_DEVICES.items()}}
    for name, group in groups.items():
        wrong = [device.name for device in group if name in models and device.model != models[name].lower()]
        if wrong:
            raise SystemExit(f"noise devices: {', '.join(wrong)} are not {models[name]}")

    def source(name, group):
        nodes = [flat(net) for net in netlist.terminals(group)]
        nets = BIAS_RESISTORS[name][0] if name in BIAS_RESISTORS else netlist.ends(group[0])
        ends = [flat(net) for net in nets]
        if ends[0] == "0":
            ends.reverse()
        return Source(group, [node for node in dict.fromkeys(nodes) if node != "0"], tuple(ends))

    try:
        sources = {name: source(name, group) for name, group in groups.items()}
    except netlist.NetlistError as error:
        raise SystemExit(f"noise devices: {error}") from None
    for name, item in sources.items():
        count = len(item.devices)
        print(f"source {name}: {count} device{'s' * (count > 1)} between {item.ends[0]} and {item.ends[1]}, "
              f"holds {' '.join(item.terminals)}")
    return {name: sources[name] for name in FAST}, {name: sources[name] for name in groups if name not in FAST}, flat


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

    plain = circuit.stimuli(vdd, circuit.MID_CODE, TUNE_LEVEL)
    feed, feed_plus, feed_minus, feed_resistance, feed_term = TUNE_FEED
    if not re.search(rf"^{feed} {feed_minus} {feed_plus} 1k$", plain, re.M):
        raise SystemExit(f"the bench's {feed} is not a 1 kohm resistor from {feed_minus} to {feed_plus}")
    if not re.search(rf"^vtune {feed_minus} 0 dc {TUNE_LEVEL}$", plain, re.M):
        raise SystemExit(f"the bench's vtune does not hold {feed_minus} at {TUNE_LEVEL} V")
    fast, bias_sources, flat = core_sources(cells, plain)
    stepped = {part: flat(node) for part, node in STEPPED.items()}
    gates = [flat(node) for node in VARACTOR_GATES]
    node_sources = {part: f"iinject_{node}" for part, node in STEPPED.items()}
    injected = {**{node_sources[part]: ("0", node) for part, node in stepped.items()},
                "iinject_xmtail": tuple(reversed(fast["xmtail"].ends)),
                "iinject_xmref": tuple(reversed(bias_sources["xmref"].ends)),
                f"iinject_{feed}": (feed_minus, feed_plus)}
    injections = "\n".join(f"{source} {minus} {plus} dc 0" for source, (minus, plus) in injected.items())
    stimuli = plain + "\n" + injections
    oscillator = Oscillator(stimuli, header, circuit.TANK, start, circuit.PERIOD)

    # impulse sensitivity at the tank nodes, and at the tail where it is measured
    measured_tail = name in TAIL_ISF_CORNERS
    every_node = held_nodes(list(fast.values()) + list(bias_sources.values()))
    # the tank pins and the tail too, which the tank network holds and the extracted core keeps apart
    # from the pair's own terminals on its drawn tree
    sampled = list(dict.fromkeys(every_node + [TP, TN, TAIL]))
    saved = [f"v({node})" for node in sampled]
    run = run_isf(oscillator, [TP, TN] + [TAIL] * measured_tail, NORMALISING_CHARGE, folder / "isf",
                  save=saved, jobs=2, calibration_steps=200)
    carrier = 1 / run.period
    phases = run.isf[TP].phase
    for node, value in run.isf.items():
        print(f"isf {node}: rms {value.rms():.4f}, mean {value.mean():.5f}, even part {np.abs(value.even).max():.4f}")

    # device noise along one cycle, every terminal of each fast device and bias source
    # held and the tank removed, so that each probe reads its own device alone
    noise_phase = 2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    samples = sample_cycle(oscillator, run.reference, noise_phase, saved)
    forced = {f"vhold{index}": samples[f"v({node})"] for index, node in enumerate(every_node)}
    bias = circuit.stimuli(vdd, circuit.MID_CODE, TUNE_LEVEL, noise=False)
    noise_header = header.replace(f".include {os.environ['SIGNOFF_NETLIST']}", "")
    probed_cells, probes = probe_sources(empty_tank(cells), fast)
    frequencies = [OFFSETS["100k"], OFFSETS["1m"], FLAT_AT, carrier]
    density = run_cycle_noise(bias + "\n" + holding(every_node), noise_header + "\n" + probed_cells, forced,
                              list(probes.values()), frequencies, folder / "noise")
    density = {device: density[probe] for device, probe in probes.items()}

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

    # tank loss from the admittance of the whole tank network
    means = {node: pn.periodic_mean(noise_phase, samples[f"v({node})"]) for node in sampled}
    conductance = network_conductance(noise_header, cells, bias, fast, means, carrier, folder)
    alone = tank_conductance(header, carrier, folder)
    print(f"tank loss: {conductance * 1e3:.4f} mS across the tank nodes at {carrier / 1e6:.2f} MHz, "
          f"{alone * 1e3:.4f} mS of it the tank cell alone")
    gamma = pn.effective_isf({node: value.gamma for node, value in run.isf.items()}, TP, TN)
    for offset, hertz in OFFSETS.items():
        terms[offset]["tank loss"] = pn.phase_noise(pn.periodic_mean(phases, gamma ** 2) * four_kt * conductance,
                                                    NORMALISING_CHARGE, hertz)

    # bias network at the cycle's mean operating point, the pair's nodes held
    # The bank drains stay free, because held they would load VREF through the pull-ups.
    held = held_nodes(fast[device] for device in ("xmn1", "xmn2", "xmp1", "xmp2"))
    network = "\n".join([pin_source(bias), holding(held, [means[node] for node in held]),
                          *(f"{source} {minus} {plus} dc 0" for source, (minus, plus) in injected.items()
                            if source in ("iinject_xmref", *node_sources.values()))])
    network_header = noise_header + "\n" + empty_tank(cells)
    try:
        resistance = dc_transfers(network, network_header,
                                  {part: (node, node_sources[part]) for part, node in stepped.items()},
                                  folder / "bias_network", "node_resistance", others=[PIN])
    except SimulationError as error:
        raise SystemExit(f"bias network: {error}") from None

    # sensitivities in the running circuit, each a central difference
    steady = Oscillator(stimuli, header, circuit.TANK, 0.0, circuit.PERIOD)
    steps = {node_sources[part]: (0.0, NODE_STEP / node_resistance(part, resistance[part])) for part in stepped}
    steps.update({"iinject_xmtail": (0.0, TAIL_STEP), "iinject_xmref": (0.0, REFERENCE_STEP),
                  f"iinject_{feed}": (0.0, FEED_STEP), "vtune": (TUNE_LEVEL, TUNE_STEP)})
    try:
        found = central_sensitivity(steady, steps, folder / "sensitivity", nodes=list(stepped.values()),
                                    cycles=SENSITIVITY_CYCLES, stop_cycles=SENSITIVITY_STOP, steps_per_cycle=100,
                                    jobs=2)
        node_k = node_sensitivities(found, node_sources, stepped)
    except SimulationError as error:
        raise SystemExit(f"sensitivity: {error}") from None
    units = {"vtune": ("MHz/V", 1e6)}
    for source, (value, step) in steps.items():
        item = found[source]
        unit, scale = units.get(source, ("MHz/mA", 1e9))
        print(f"sensitivity {source}: {item.per_unit / scale:.4f} {unit}, {item.low / 1e6:.4f} and "
              f"{item.high / 1e6:.4f} MHz at {value - step:.4g} and {value + step:.4g}")
    for part, node in stepped.items():
        item, step = found[node_sources[part]], steps[node_sources[part]][1]
        moved = ", ".join(f"{other} {item.shift[other] * step * 1e3:.3f} mV" for other in stepped.values())
        print(f"node {node}: K {node_k[part] / 1e6:.3f} MHz/V ({item.at(node) / 1e6:.3f} from its own step alone), "
              f"{resistance[part] / 1e3:.1f} kohm at dc, a step of {step * 1e9:.4g} nA moved {moved}")

    # every bias source through the weighted sum of the stepped nodes and VTUNE
    # The varactor part is read at the two gates, half of K each. That is K v(VAR_BIAS)
    # for every source behind the filter, and it also carries the gate resistors' own
    # noise, most of which VAR_BIAS does not see. VTUNE is a part because its noise
    # reaches the gates through the varactors and partly cancels its own path.
    parts = {"tail": {stepped["tail"]: node_k["tail"]},
             "varactor": {gate: node_k["varactor"] / 2 for gate in gates},
             "vref": {stepped["vref"]: node_k["vref"]},
             "tune": {feed_plus: found["vtune"].per_unit}}
    try:
        weighted = weighted_noise(network, network_header, parts, list(OFFSETS.values()), folder / "bias_network",
                                  PIN, transfers=["iinject_xmref", PIN])
        prefixes = {key: [f"{CORE}.{device.name}" for device in item.devices] for key, item in bias_sources.items()}
        prefixes[feed] = [feed]
        named = {key: weighted.of(paths) for key, paths in prefixes.items()}
    except SimulationError as error:
        raise SystemExit(f"bias network: {error}") from None
    claimed = [path for paths in prefixes.values() for path in paths]
    other = sum((value for element, value in weighted.elements["weighted"].items()
                 if not any(within(element, path) for path in claimed)), np.zeros(len(OFFSETS)))
    names = {**{key: term for key, (_, term) in BIAS_DEVICES.items()},
             **{key: term for key, (_, term) in BIAS_RESISTORS.items()}, feed: feed_term}
    for column, (offset, hertz) in enumerate(OFFSETS.items()):
        for key, value in named.items():
            terms[offset][names[key]] = pn.slow_source(1.0, value[column], hertz)
        terms[offset][OTHER_BIAS] = pn.slow_source(1.0, other[column], hertz)
        print_shares(weighted, prefixes["xmref"], column, offset, hertz)

    # the tail's own baseband noise, which enters at the tail node below the filter
    tail_baseband = own_density("xmtail", density["xmtail"][:, :2].mean(axis=0))
    for column, (offset, hertz) in enumerate(OFFSETS.items()):
        terms[offset]["tail baseband"] = pn.slow_source(found["iinject_xmtail"].per_unit, tail_baseband[column],
                                                        hertz)
    print(f"carrier {carrier / 1e6:.2f} MHz at {name}, {found['vtune'].low / 1e6:.2f} to "
          f"{found['vtune'].high / 1e6:.2f} MHz in the vtune steps")

    results = totals(terms)
    pin_report(weighted.transfers[PIN], weighted.gain, results)

    # closures, after every figure is printed: a missed path shows up as a gap
    # against the running circuit
    reference = found["iinject_xmref"]
    part_sum = sum(node_k[part] * reference.shift[node] for part, node in stepped.items())
    print(f"reference closure: the stepped nodes' own moves in the running circuit give {part_sum / 1e9:.4f} MHz/mA")
    check_reference(reference.per_unit, weighted.transfers["iinject_xmref"])
    check_feed(found[f"iinject_{feed}"].per_unit, found["vtune"].per_unit, feed_resistance)

    # tail check: a dc current into the tail moves the frequency by mean(gamma) i / (2 pi q)
    if measured_tail:
        check_tail(run.isf[TAIL].mean(), found["iinject_xmtail"].per_unit)
    else:
        print(f"tail check: no tail ISF at {name}")
    return carrier, results, terms


def node_sensitivities(found, node_sources, nodes):
    """{part: Hz/V} at each stepped node, each with the others' cycle means held.

    A step at one node also moves the others in the running circuit (VREF
    drives the varactor bias, and the swing leaves its start-up charge on each
    filtered node), so the frequency steps are solved against every node's
    measured step together.
    """
    parts = list(nodes)
    shifts = np.array([[found[node_sources[part]].shift[nodes[other]] for other in parts] for part in parts])
    steps = np.array([found[node_sources[part]].per_unit for part in parts])
    if not np.all(np.isfinite(shifts)) or not np.all(np.isfinite(steps)):
        raise SimulationError("a stepped node's move is not finite")
    if abs(np.linalg.det(shifts)) <= 1e-6 * np.prod(np.abs(np.diag(shifts))):
        raise SimulationError("the steps do not tell the nodes apart")
    return dict(zip(parts, np.linalg.solve(shifts, steps)))


def node_resistance(part, value):
    if not np.isfinite(value) or value <= 0:
        raise SystemExit(f"bias network: the {part} node shows {value} ohm to dc")
    return value


def pin_source(bias):
    """The bench current at the pin, given an ac value to serve as the noise input."""
    line = re.compile(rf"^({PIN} vdd {PIN} dc \S+)$", re.M)
    if len(line.findall(bias)) != 1:
        raise SystemExit(f"the bench holds no single {PIN} current source from vdd")
    return line.sub(r"\1 ac 1", bias)


def print_shares(weighted, paths, column, offset, hertz):
    """The reference device's term at one offset, split into its tail and varactor parts."""
    whole = pn.slow_source(1.0, weighted.of(paths)[column], hertz)
    text = []
    for part in STEPPED:
        value = pn.slow_source(1.0, weighted.of(paths, part)[column], hertz)
        text.append(f"{part} part {pn.dbc(value):.1f} dBc/Hz ({100 * value / whole:.0f}%)")
    print(f"reference device at {offset}: {pn.dbc(whole):.1f} dBc/Hz, {', '.join(text)}")


def check_reference(injected, predicted):
    """The reference device's injection in the running circuit against the weighted sum's dc transfer."""
    try:
        ratio = pn.closure(injected, predicted, REFERENCE_CLOSURE)
    except pn.EstimateError as error:
        raise SystemExit(f"reference closure: {error}") from None
    print(f"reference closure: the weighted sum gives {predicted / 1e9:.4f} MHz/mA, the running circuit "
          f"{injected / 1e9:.4f}, ratio {ratio:.4f}")
    return ratio


def check_feed(injected, kvco, resistance):
    """The VTUNE feed's injection against Kvco times the feed resistance."""
    try:
        ratio = pn.closure(injected, kvco * resistance, FEED_CLOSURE)
    except pn.EstimateError as error:
        raise SystemExit(f"feed closure: {error}") from None
    print(f"feed closure: Kvco {kvco / 1e6:.3f} MHz/V times {resistance:.0f} ohm gives "
          f"{kvco * resistance / 1e9:.4f} MHz/mA, the feed injection {injected / 1e9:.4f}, ratio {ratio:.4f}")
    return ratio


def pin_report(dc, gain, results):
    """The pin's sensitivity, and the noise current it may carry for a term under the estimate."""
    values = ", ".join(f"{value / 1e9:.3f} at {offset}" for offset, value in zip(OFFSETS, gain))
    print(f"{PIN} pin: {dc / 1e9:.3f} MHz/mA at dc, {values}")
    print(f"the estimate assumes a noiseless bench current at the {PIN} pin")
    allowed = {offset: pn.allowed_density(10 ** (results[offset] / 10), value, hertz, PIN_MARGIN_DB)
               for (offset, hertz), value in zip(OFFSETS.items(), gain)}
    print(f"{PIN} pin: {' and '.join(f'{value:.3e} A^2/Hz at {offset}' for offset, value in allowed.items())} "
          f"give a term {PIN_MARGIN_DB} dB under the estimate")
    return allowed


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


def network_conductance(header, cells, bias, fast, means, carrier, folder):
    """Real part of the differential admittance across the tank nodes at the carrier.

    The network is the whole circuit at its dc point less the fast devices,
    whose noise has terms of its own: the tank cell and its leads, the fixed
    capacitors, the couplers with the varactors, their gate resistors and
    bias, the bank capacitors with their pull-ups and drivers, and the
    buffer's input. The pair's gate poly is not in the schematic and counts
    only on the extracted tree. An on bank bit then loses its switch, which
    leaves its 20 kohm pull-ups behind the bank capacitors, a small loss
    beside the tank's own.
    """
    removed = {device.name for item in fast.values() for device in item.devices}
    start, end = netlist.subcircuit_block(cells, "vco_core")
    lines = [line for line in netlist.logical_lines(cells[start:end]) if line.split()[0] not in removed]
    network = cells[:start] + "\n".join(lines) + "\n" + cells[end:]

    # the pair held the tank nodes and the tail at dc, so a gigohm each keeps them there
    keep = []
    for index, node in enumerate((TP, TN, TAIL)):
        keep += [f"vkeep{index} keep{index} 0 dc {means[node]:.9e}", f"rkeep{index} keep{index} {node} 1g"]
    deck = ["* tank network", header, network, bias, *keep, f"idrive {TN} {TP} dc 0 ac 1", ".control",
            "set num_threads=1", f"ac lin 1 {carrier:.9e} {carrier:.9e}", f"let z = v({TP}) - v({TN})",
            "let g = real(1 / z)", "print g", ".endc", ".end"]
    folder = folder / "tank_network"
    run_batch(folder, {"tank_network": "\n".join(deck)}, 1)
    text = (folder / "tank_network.log").read_text()
    found = re.search(r"^g\s*=\s*(\S+)", text, re.M)
    if not found:
        raise SystemExit(f"tank network admittance not found in {folder / 'tank_network.log'}")
    value = float(found.group(1))
    if not np.isfinite(value) or value <= 0:
        raise SystemExit(f"tank network shows {value} S across the tank nodes")
    return value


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
