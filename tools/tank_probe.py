import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import phase_noise  # noqa: E402
import tank_diagnostics  # noqa: E402
from baseline import netlist_with  # noqa: E402
from baseline_tank import baseline_netlist  # noqa: E402
from gadrect import circuit, measure, phase_noise as pn  # noqa: E402
from gadrect.isf_runner import Oscillator, run_batch, run_cycle_noise, transient_deck  # noqa: E402

CYCLES = 250
WINDOW = 100
TAIL = "xdut.xcore.tail"

# dc steps of each slow source, and the node whose cycle average gives its resistance
STEPS = {"itail": (100e-6, TAIL), "ivref": (20e-6, "xdut.vref"), "vtune": (0.05, None)}
INJECT = {"itail": TAIL, "ivref": "xdut.vref"}


def probe(label, header, cells, vdd, folder, temperature):
    """V3/V1, triode shares and slow-source sensitivities of one tank at mid code."""
    injections = "\n".join(f"{source} 0 {node} dc 0" for source, node in INJECT.items())
    stimuli = circuit.stimuli(vdd, circuit.MID_CODE, 0.8) + "\n" + injections
    oscillator = Oscillator(stimuli, header, circuit.TANK, 0.0, circuit.PERIOD)
    stop = CYCLES * circuit.PERIOD
    fast, _ = phase_noise.core_sources(cells, stimuli)
    nodes = phase_noise.held_nodes(fast.values())
    held = [f"v({node})" for node in nodes]
    saved = tank_diagnostics.vectors(cells)
    saved += [vector for vector in held if vector not in saved]
    decks = {"nominal": transient_deck(f"{label} nominal", oscillator, "", stop, circuit.STEP, saved)}
    for source, (step, node) in STEPS.items():
        vectors = oscillator.vectors() + ([f"v({node})"] if node else [])
        centre = 0.8 if source == "vtune" else 0.0
        for name, value in (("low", centre - step), ("high", centre + step)):
            decks[f"{source}_{name}"] = transient_deck(f"{label} {source} {value}", oscillator, "", stop,
                                                       circuit.STEP, vectors, f"alter {source} dc = {value:.6e}")
    waves, _ = run_batch(folder, decks, 2, stop)

    nominal = waves["nominal"]
    figures = tank_diagnostics.report(nominal["time"], lambda name: wrdata_vector(nominal, name), label, cells)
    tank = oscillator.signal(nominal)
    figures["f_mhz"] = settled_frequency(nominal["time"], tank) / 1e6
    sensitivity = {}
    for source, (step, node) in STEPS.items():
        frequency, level = {}, {}
        for name in ("low", "high"):
            wave = waves[f"{source}_{name}"]
            signal = oscillator.signal(wave)
            frequency[name] = settled_frequency(wave["time"], signal)
            if node:
                level[name] = measure.cycle_average(wave["time"], wave[f"v({node})"], signal, "rise", WINDOW)
        sensitivity[source] = (frequency["high"] - frequency["low"]) / (2 * step)
        if node:
            figures[f"{source}_ohm"] = (level["high"] - level["low"]) / (2 * step)
    figures["k_tail_mhz_ma"] = sensitivity["itail"] / 1e9
    figures["k_vref_mhz_v"] = sensitivity["ivref"] / figures["ivref_ohm"] / 1e6
    figures["k_vtune_mhz_v"] = sensitivity["vtune"] / 1e6
    figures["k_vtune_pct_v"] = 100 * sensitivity["vtune"] / (figures["f_mhz"] * 1e6)
    figures["k_vref_pct_v"] = 100 * figures["k_vref_mhz_v"] / figures["f_mhz"]

    # tail and vref densities at the cycle's mean operating point
    edges = measure.crossings(nominal["time"], tank, "rise")
    begin, end = edges[-1 - WINDOW], edges[-1]
    mean = {vector: measure._integral(nominal["time"], nominal[vector], begin, end) / (end - begin)
            for vector in held}
    holding = "\n".join(f"vhold{index} {node} 0 dc {mean[vector]:.9e}"
                        for index, (node, vector) in enumerate(zip(nodes, held)))
    noise_header = header.replace(f".include {os.environ['SIGNOFF_NETLIST']}", "")
    probed, probes = phase_noise.probe_sources(phase_noise.empty_tank(cells), fast)
    netlist = circuit.stimuli(vdd, circuit.MID_CODE, 0.8, noise=False) + "\n" + holding
    offsets = list(phase_noise.OFFSETS.values())
    density = tail_and_vref_density(netlist, noise_header, cells, probed, probes, offsets, folder / "noise")
    four_kt = 4 * pn.BOLTZMANN * temperature
    for offset, hertz in phase_noise.OFFSETS.items():
        tail, vref = density["tail"][offsets.index(hertz)], density["vref"][offsets.index(hertz)]
        figures[f"tail_{offset}_dbc"] = 10 * np.log10(pn.slow_source(sensitivity["itail"], tail, hertz))
        figures[f"vref_{offset}_dbc"] = 10 * np.log10(pn.slow_source(figures["k_vref_mhz_v"] * 1e6, vref, hertz))
        figures[f"vtune_{offset}_dbc"] = 10 * np.log10(pn.slow_source(sensitivity["vtune"],
                                                                      four_kt * phase_noise.TUNE_RESISTOR, hertz))
    return figures


def settled_frequency(time, signal):
    """Mean frequency of the last cycles, with no liveness floor: the baseline
    runs below the 0.4 V floor of the class-f3 benches."""
    edges = measure.crossings(time, signal, "rise")
    if len(edges) < 2 * WINDOW:
        raise measure.NotOscillating(f"{len(edges)} rising crossings, {2 * WINDOW} needed")
    return WINDOW / (edges[-1] - edges[-1 - WINDOW])


def tail_and_vref_density(netlist, noise_header, cells, probed, probes, offsets, folder):
    """Tail current (A^2/Hz) and VREF (V^2/Hz) densities at the held mean point."""
    from gadrect.isf_runner import node_noise

    lines = netlist.splitlines()
    forced = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("vhold"):
            forced[words[0]] = [float(words[-1])]
    tail = run_cycle_noise(netlist, noise_header + "\n" + probed, forced, [probes["xmtail"]], offsets,
                           folder / "tail")[probes["xmtail"]][0]
    vref = node_noise(netlist, noise_header + "\n" + phase_noise.empty_tank(cells), "xdut.vref", offsets,
                      folder / "vref")
    return {"tail": tail, "vref": vref}


def wrdata_vector(wave, name):
    for key in (f"v({name})", f"@m.{name}", name):
        if key in wave:
            return wave[key]
    raise KeyError(name)


def main():
    corner, vdd, folder = circuit.corner()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    names = sys.argv[1:] or ["class_f3", "baseline"]
    tanks = {"class_f3": cells}
    if "baseline" in names:
        tanks["baseline"] = netlist_with(folder, "baseline", cells.read_text(), baseline_netlist(cells.read_text()))
    unknown = set(names) - set(tanks)
    if unknown:
        raise SystemExit(f"unknown tanks {sorted(unknown)}")
    for name in names:
        netlist = tanks[name]
        header = circuit.signoff_header().replace(f".include {cells}", f".include {netlist}")
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
        figures = probe(name, header, netlist.read_text(), vdd, folder / f"probe_{name}", temperature)
        os.environ["SIGNOFF_NETLIST"] = str(cells)
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.5g}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
