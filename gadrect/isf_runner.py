import os
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gadrect.measure import crossings, frequency
from gadrect.phase_noise import TWO_PI, isf_from_kicks
from gadrect.runlog import RunLogError, check_log, check_reached
from gadrect.wave import read_wrdata

NGSPICE = os.environ.get("NGSPICE", "ngspice")


class SimulationError(RuntimeError):
    pass


@dataclass
class Oscillator:
    """An oscillator deck for the ISF and sensitivity runs.

    ``netlist`` holds the circuit with its stimuli and initial conditions but
    no analysis, control block or .end. ``header`` holds the model includes,
    .temp and options, and goes right after the title line. ``crossing`` is the
    node pair (p, n) whose difference defines the phase, n may be "0".
    ``start`` is a time after which the oscillation is settled, ``period`` a
    first guess of its period.
    """

    netlist: str
    header: str
    crossing: tuple
    start: float
    period: float
    edge: str = "rise"
    uic: bool = False

    def signal(self, waves):
        positive, negative = self.crossing
        signal = waves[f"v({positive})".lower()]
        if negative != "0":
            signal = signal - waves[f"v({negative})".lower()]
        return signal

    def vectors(self):
        return [f"v({node})" for node in self.crossing if node != "0"]


@dataclass
class IsfRun:
    isf: dict
    period: float
    kick_times: np.ndarray
    kick_charge: float
    reference: dict
    cpu_seconds: float
    edges: dict = field(default_factory=dict)


def run_isf(oscillator, nodes, q_max, folder, phases=32, cycles_between=12, steps_per_cycle=400,
            kick_fraction=0.01, pulse_fraction=0.01, settle=0.5, calibrate=True, save=(), jobs=1,
            calibration_steps=None):
    """Measure Gamma at each of ``nodes`` by charge injection.

    One run holds ``phases`` kicks, ``cycles_between`` + 1/``phases`` periods
    apart, so that their phases step through the cycle. Every run carries a
    PWL current source at every node with the same corners, zero except at
    the kicked node, so that all runs share their breakpoints. Each node gets
    a run with +q and one with -q (q = ``kick_fraction`` * ``q_max``), and
    one reference run serves all nodes. The reference also saves the vectors
    in ``save`` for the noise operating points.

    With ``calibrate`` a short run first measures the period, so that the
    kick phases come out evenly spread. Returns an IsfRun whose ``isf`` maps
    node to an Isf normalised to ``q_max``.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = oscillator.period
    cpu = 0.0

    first_crossing = oscillator.start
    if calibrate:
        stop = oscillator.start + 30 * period
        # the calibration only spaces the kicks, whose phases are then read from the reference
        # run, so a coarser step will do: its frequency error of about 1e-4 moves the
        # last of 32 kicks by a thirtieth of a cycle
        steps = calibration_steps or steps_per_cycle
        deck = transient_deck("calibration", oscillator, "", stop, period / steps, oscillator.vectors())
        waves, seconds = run_batch(folder, {"calibration": deck}, jobs, stop)
        cpu += seconds
        edges = crossings(waves["calibration"]["time"], oscillator.signal(waves["calibration"]), oscillator.edge)
        edges = edges[edges >= oscillator.start]
        if len(edges) < 20:
            raise SimulationError(f"calibration run holds {len(edges)} crossings after start")
        period = (edges[-1] - edges[-20]) / 19
        first_crossing = edges[0]

    spacing = (cycles_between + 1 / phases) * period
    kick_times = first_crossing + (cycles_between + 0.5 / phases) * period + np.arange(phases) * spacing
    stop = kick_times[-1] + spacing + 2 * period
    rise = pulse_fraction * period
    charge = kick_fraction * q_max
    amplitude = charge / (2 * rise)

    def sources(active, sign):
        lines = []
        for index, node in enumerate(nodes):
            value = sign * amplitude if node == active else 0.0
            lines.append(f"ikick{index} 0 {node} pwl(" + _pwl(kick_times - 1.5 * rise, rise, value) + ")")
        return "\n".join(lines)

    step = period / steps_per_cycle
    vectors = oscillator.vectors()
    decks = {"reference": transient_deck("reference", oscillator, sources(None, 0), stop, step,
                                          vectors + [v for v in save if v not in vectors])}
    for index, node in enumerate(nodes):
        for sign, label in ((1, "positive"), (-1, "negative")):
            decks[f"{label}{index}"] = transient_deck(f"{label} kicks at {node}", oscillator,
                                                       sources(node, sign), stop, step, vectors)

    waves, seconds = run_batch(folder, decks, jobs, stop)
    cpu += seconds

    def edges(name):
        return crossings(waves[name]["time"], oscillator.signal(waves[name]), oscillator.edge)

    reference = edges("reference")
    isf = {}
    for index, node in enumerate(nodes):
        isf[node] = isf_from_kicks(reference, edges(f"positive{index}"), edges(f"negative{index}"),
                                   kick_times, charge, q_max, settle)
    return IsfRun(isf, isf[nodes[0]].period, kick_times, charge, waves["reference"], cpu,
                  {name: edges(name) for name in waves})


def run_transient(oscillator, stop, folder, name="transient", extra="", before="", save=(), steps_per_cycle=400):
    """One transient of ``oscillator`` to ``stop`` with maxstep period/``steps_per_cycle``.

    ``extra`` is appended to the netlist and ``before`` is a control line run
    before the transient (an alter, say). Returns (waves, CPU seconds).
    """
    vectors = oscillator.vectors()
    vectors += [vector for vector in save if vector not in vectors]
    deck = transient_deck(name, oscillator, extra, stop, oscillator.period / steps_per_cycle, vectors, before)
    waves, seconds = run_batch(folder, {name: deck}, 1, stop)
    return waves[name], seconds


def sample_cycle(oscillator, reference, phases, names):
    """Values of the vectors ``names`` at ``phases`` (rad) of the last whole
    cycle of a reference run, phase zero at its crossing as in the ISF."""
    edges = crossings(reference["time"], oscillator.signal(reference), oscillator.edge)
    if len(edges) < 2:
        raise SimulationError("reference run holds no whole cycle")
    moments = edges[-2] + np.asarray(phases) / TWO_PI * (edges[-1] - edges[-2])
    return {name: np.interp(moments, reference["time"], reference[name.lower()]) for name in names}


def run_cycle_noise(netlist, header, forced, probes, frequencies, folder):
    """Channel noise of each device at K operating points along a cycle.

    ``netlist`` is the circuit for .noise, in which every node that the
    transient moves is driven by an independent voltage source and every
    device of interest has a 0 V source in series (its probe). ``forced``
    maps each driving source to its K values, taken from the waveform with
    sample_cycle. All K points, probes and ``frequencies`` run in one ngspice
    session, the sources altered between points.

    With every terminal held, a device's own noise current alone flows in
    its probe. Returns a dict of probe to an array (K, len(frequencies)) of
    single-sided current density in A^2/Hz.

    Leave out an inductor that would short a held node. Read the white part
    near the carrier, so that a noise voltage in series with a reactance
    reaches the probe as it would at the carrier, and the flicker part at
    the offset less the white part.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {source: np.atleast_1d(np.asarray(points, dtype=float)) for source, points in forced.items()}
    counts = {len(points) for points in values.values()}
    if len(counts) != 1:
        raise SimulationError(f"forced sources have different point counts {counts}")
    count = counts.pop()

    lines = ["* cycle noise", header, netlist, "vnoise_input noise_input 0 dc 0 ac 1"]
    lines += [f"hsense_{probe} sense_{probe} 0 {probe} 1" for probe in probes]
    lines += [".control", "set num_threads=1", "set sqrnoise", "option sparse", *_wrdata_settings()]
    outputs = {}
    for point in range(count):
        lines += [f"alter {source} dc = {points[point]:.15e}" for source, points in values.items()]
        for probe in probes:
            for column, hertz in enumerate(frequencies):
                output = f"noise_{point}_{probe}_{column}.txt".lower()
                outputs[point, probe, column] = folder / output
                lines += [f"noise v(sense_{probe}) vnoise_input lin 1 {hertz:.9e} {hertz:.9e}",
                          "setplot noise1", f"wrdata {output} onoise_spectrum", "destroy all"]
    lines += [".endc", ".end", ""]

    for path in outputs.values():
        path.unlink(missing_ok=True)
    run_batch(folder, {"cycle_noise": "\n".join(lines)}, 1)

    density = {probe: np.empty((count, len(frequencies))) for probe in probes}
    for (point, probe, column), path in outputs.items():
        if not path.exists():
            raise SimulationError(f"no .noise result for {probe} at point {point}, see {folder}/cycle_noise.log")
        density[probe][point, column] = read_wrdata(path, ["onoise_spectrum"])["onoise_spectrum"][0]
    return density


def node_noise(netlist, header, node, frequencies, folder, name="node_noise"):
    """Single-sided voltage density (V^2/Hz) of ``node`` at its operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", header, netlist, "vnoise_input noise_input 0 dc 0 ac 1", ".control",
             "set num_threads=1", "set sqrnoise", "option sparse", *_wrdata_settings()]
    result = []
    for column, hertz in enumerate(frequencies):
        lines += [f"noise v({node}) vnoise_input lin 1 {hertz:.9e} {hertz:.9e}", "setplot noise1",
                  f"wrdata {name}_{column}.txt onoise_spectrum", "destroy all"]
        result.append(folder / f"{name}_{column}.txt")
    lines += [".endc", ".end", ""]
    for path in result:
        path.unlink(missing_ok=True)
    run_batch(folder, {name: "\n".join(lines)}, 1)
    return np.array([read_wrdata(path, ["onoise_spectrum"])["onoise_spectrum"][0] for path in result])


def frequency_sensitivity(oscillator, source, value, step, folder, cycles=20, stop_cycles=None,
                          steps_per_cycle=400, jobs=1):
    """Frequency sensitivity K (Hz per unit) to the DC value of ``source``.

    Two transients run with the source altered to ``value`` - ``step`` and
    ``value`` + ``step``, and K is their central difference. Each frequency is
    taken over the last ``cycles`` cycles of a live oscillation.
    Returns (K, frequency low, frequency high).
    """
    if stop_cycles is None:
        stop_cycles = 60 + cycles
    stop = oscillator.start + stop_cycles * oscillator.period
    step_time = oscillator.period / steps_per_cycle
    decks = {}
    for label, setting in (("low", value - step), ("high", value + step)):
        decks[f"sensitivity_{label}"] = transient_deck(f"{source} at {setting}", oscillator, "", stop, step_time,
                                                        oscillator.vectors(), f"alter {source} dc = {setting:.15e}")
    waves, _ = run_batch(folder, decks, jobs, stop)
    result = {}
    for name, wave in waves.items():
        result[name] = frequency(wave["time"], oscillator.signal(wave), oscillator.edge, cycles)
    low, high = result["sensitivity_low"], result["sensitivity_high"]
    return (high - low) / (2 * step), low, high


def injection_sensitivity(oscillator, steps, folder, cycles=100, stop_cycles=250, steps_per_cycle=100, jobs=1):
    """Frequency sensitivity K (Hz per ampere) to each injected current source.

    ``steps`` maps a current source of the netlist, 0 A in it, to its step.
    One reference run serves every source, and each source gets one run with
    its own step alone, so that a source reaching the frequency by several
    paths is seen through all of them at once. Each frequency is taken over
    the last ``cycles`` cycles. Returns ({source: K}, reference frequency).
    """
    if not steps:
        raise SimulationError("no injected source")
    stop = oscillator.start + stop_cycles * oscillator.period
    step_time = oscillator.period / steps_per_cycle
    decks = {"reference": transient_deck("injection reference", oscillator, "", stop, step_time,
                                         oscillator.vectors())}
    for source, step in steps.items():
        if step == 0:
            raise SimulationError(f"{source}: zero step")
        decks[f"inject_{source}"] = transient_deck(f"{source} at {step}", oscillator, "", stop, step_time,
                                                   oscillator.vectors(), f"alter {source} dc = {step:.15e}")
    waves, _ = run_batch(folder, decks, jobs, stop)
    result = {name: frequency(wave["time"], oscillator.signal(wave), oscillator.edge, cycles)
              for name, wave in waves.items()}
    reference = result["reference"]
    return {source: (result[f"inject_{source}"] - reference) / step for source, step in steps.items()}, reference


@dataclass
class Sensitivity:
    """Central difference of the frequency on one source of the running circuit.

    ``per_unit`` is Hz per unit of the source, ``low`` and ``high`` the
    frequencies at its two settings, and ``shift`` the change of each saved
    node's cycle mean per unit of the source.
    """

    per_unit: float
    low: float
    high: float
    shift: dict

    def at(self, node):
        """Hz per volt at ``node``, the frequency step over the node's own cycle-mean step."""
        try:
            change = self.shift[node]
        except KeyError:
            raise SimulationError(f"no cycle mean of {node} was measured") from None
        if not np.isfinite(change) or change == 0:
            raise SimulationError(f"{node} did not move ({change} V per unit)")
        return self.per_unit / change


def central_sensitivity(oscillator, steps, folder, nodes=(), cycles=160, stop_cycles=None, steps_per_cycle=100,
                        jobs=1):
    """Frequency sensitivity to each source by a central difference in the running circuit.

    ``steps`` maps a source of the netlist to (value, step): it runs once at
    value - step and once at value + step, the other sources at their netlist
    values. A source set before the transient is part of the operating point,
    so this is a dc sensitivity. Frequency and the cycle mean of each node in
    ``nodes`` are taken over the same last ``cycles`` cycles. Returns
    {source: Sensitivity}.
    """
    if not steps:
        raise SimulationError("no source to step")
    if cycles < 1:
        raise SimulationError(f"{cycles} cycles asked")
    if stop_cycles is None:
        stop_cycles = 60 + cycles
    stop = oscillator.start + stop_cycles * oscillator.period
    step_time = oscillator.period / steps_per_cycle
    vectors = oscillator.vectors() + [f"v({node})" for node in nodes]
    decks = {}
    for index, (source, (value, step)) in enumerate(steps.items()):
        if not (np.isfinite(value) and np.isfinite(step) and step > 0):
            raise SimulationError(f"{source}: step {step} around {value}")
        for label, setting in (("low", value - step), ("high", value + step)):
            decks[f"central{index}_{label}"] = transient_deck(f"{source} at {setting}", oscillator, "", stop,
                                                              step_time, vectors,
                                                              f"alter {source} dc = {setting:.15e}")
    waves, _ = run_batch(folder, decks, jobs, stop)

    def measured(name):
        wave = waves[name]
        signal = oscillator.signal(wave)
        result = frequency(wave["time"], signal, oscillator.edge, cycles)
        edges = crossings(wave["time"], signal, oscillator.edge)
        means = {node: _window_mean(wave["time"], wave[f"v({node})".lower()], edges[-1 - cycles], edges[-1])
                 for node in nodes}
        return result, means

    found = {}
    for index, (source, (value, step)) in enumerate(steps.items()):
        low, low_means = measured(f"central{index}_low")
        high, high_means = measured(f"central{index}_high")
        shift = {node: (high_means[node] - low_means[node]) / (2 * step) for node in nodes}
        found[source] = Sensitivity((high - low) / (2 * step), low, high, shift)
    return found


def _window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


def transient_deck(title, oscillator, extra, stop, step, vectors, before=""):
    uic = " uic" if oscillator.uic else ""
    lines = [f"* {title}", oscillator.header, oscillator.netlist, extra, ".control", "set num_threads=1",
             before, "save " + " ".join(vectors), f"tran {step:.9e} {stop:.9e} 0 {step:.9e}{uic}",
             *_wrdata_settings(), "wrdata {output} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(line for line in lines if line)


def _wrdata_settings():
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]


def _pwl(starts, rise, value):
    points = ["0 0"]
    for start in starts:
        corners = start + rise * np.arange(4)
        points += [f"{corners[0]:.15e} 0", f"{corners[1]:.15e} {value:.15e}",
                   f"{corners[2]:.15e} {value:.15e}", f"{corners[3]:.15e} 0"]
    return "\n+ ".join(points)


def run_batch(folder, decks, jobs, stop=None):
    """Run each deck in its own ngspice session, two at most at once.

    A deck fails on a non-zero exit or on a log that check_log rejects. With
    ``stop`` the decks are transients whose ``{output}`` file is read back and
    must reach that time. Returns (waves by deck, CPU seconds).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def run(item):
        name, deck = item
        output = folder / f"{name}.txt"
        output.unlink(missing_ok=True)
        (folder / f"{name}.cir").write_text(deck.replace("{output}", output.name))
        with open(folder / f"{name}.log", "w") as log:
            code = subprocess.run([NGSPICE, "-b", f"{name}.cir"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        if code != 0:
            raise SimulationError(f"ngspice returned {code} on {folder / name}.cir")
        # ngspice reports a failed alter, a missing vector or a failed analysis in the log and still exits 0
        try:
            check_log(folder / f"{name}.log")
        except RunLogError as error:
            raise SimulationError(str(error)) from None
        if stop is None:
            return name, None
        if not output.is_file():
            raise SimulationError(f"{name} wrote no {output.name}, see {folder / name}.log")
        waves = read_wrdata(output)
        try:
            check_reached(waves["time"], stop, name)
        except RunLogError as error:
            raise SimulationError(str(error)) from None
        return name, waves

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        waves = dict(pool.map(run, decks.items()))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return waves, seconds
