import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import circuit, measure, model_fit  # noqa: E402
from gadrect.isf_runner import Oscillator, run_batch, transient_deck  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model as bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LO = ("lop", "lon")

RAMP_CYCLES = 2000
HOLD_CYCLES = 40
START_CYCLES = 20
GRID = np.round(np.arange(0.30, 1.3001, 0.01), 2)

SHAPE_CODE = 4
SHAPE_GRID = np.round(np.arange(0.30, 1.3001, 0.05), 2)

STEP_VOLTS = 0.1
STEP_AT_CYCLES = 100
STEP_CYCLES = 400


def corner_runs(folder):
    runs = {}
    for corner in CORNERS:
        run = folder / "spec" / "model" / corner
        card = run / "gadrect_vco_card.spice"
        log = run / "command.log"
        for path in (card, log, run / "header.spice", run / "cells.spice"):
            if not path.exists():
                raise SystemExit(f"{path} is missing: run the model bench at {corner} into {folder} first")
        runs[corner] = run
    return runs


def block_points(log):
    """Block-run frequencies of every code as the model bench printed them."""
    points = {}
    for code, values in re.findall(r"^code (\d) block runs: ([\d. ]+) MHz", log.read_text(), re.M):
        frequencies = [float(value) * 1e6 for value in values.split()]
        if len(frequencies) != len(model_fit.FIT_VTUNE):
            raise SystemExit(f"{log}: code {code} has {len(frequencies)} block runs")
        points[int(code)] = frequencies
    if sorted(points) != list(model_fit.CODES):
        raise SystemExit(f"{log}: block runs of codes {sorted(points)} only")
    return points


def supply_of(run):
    found = re.search(r"vdd_nom=([\d.]+)", (run / "gadrect_vco_card.spice").read_text())
    if not found:
        raise SystemExit(f"{run}: no vdd_nom in its card")
    return float(found.group(1))


def model_header(run):
    return f".include {run / 'header.spice'}\n.options reltol=1e-4"


def cycle_frequency(wave):
    """Middle and frequency of every whole cycle at the mixer's gates."""
    edges = measure.crossings(wave["time"], wave["v(lop)"] - wave["v(lon)"], "rise")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def tuning_curves(run, folder):
    """Frequency and Kvco of every code on GRID, from one model run a code with VTUNE ramped."""
    vdd = supply_of(run)
    period = circuit.PERIOD
    stop = RAMP_CYCLES * period
    low, high = model_fit.TUNE_RANGE
    ramp = f"pwl(0 {low} {HOLD_CYCLES * period:.6e} {low} {stop - 10 * period:.6e} {high} {stop:.6e} {high})"
    decks = {}
    for code in model_fit.CODES:
        netlist = circuit.stimuli(vdd, code, ramp, card=run / "gadrect_vco_card.spice")
        oscillator = Oscillator(netlist, model_header(run), LO, 0.0, period)
        decks[f"code{code}"] = transient_deck(f"model ramp, code {code}", oscillator, "", stop, circuit.STEP,
                                              ["v(lop)", "v(lon)", "v(vtune)"])
    waves, _ = run_batch(folder, decks, jobs=2, stop=stop)

    curves = {}
    for code in model_fit.CODES:
        wave = waves[f"code{code}"]
        middles, frequency = cycle_frequency(wave)
        vtune = np.interp(middles, wave["time"], wave["v(vtune)"])
        settled = middles > START_CYCLES * period
        frequency, vtune = frequency[settled], vtune[settled]
        # each grid point is the mean of the cycles within half a grid step, which
        # averages out the crossing quantisation of single cycles
        half = 0.5 * (GRID[1] - GRID[0])
        curve = np.array([np.mean(frequency[np.abs(vtune - point) <= half]) for point in GRID])
        if not np.all(np.isfinite(curve)):
            raise SystemExit(f"code {code}: the ramp leaves a grid point without a cycle")
        curves[code] = (curve, np.gradient(curve, GRID))
    return curves


def supply_step(run, folder, card):
    """Frequency after a supply step, cycle by cycle, of the model or of the transistors."""
    vdd = supply_of(run)
    period = circuit.PERIOD
    start = STEP_AT_CYCLES * period
    stop = STEP_CYCLES * period
    supply = f"pwl(0 {vdd} {start:.6e} {vdd} {start + 1e-9:.6e} {vdd + STEP_VOLTS} {stop:.6e} {vdd + STEP_VOLTS})"
    if card:
        netlist = circuit.stimuli(supply, circuit.MID_CODE, model_fit.CHECK_VTUNE, card=run / "gadrect_vco_card.spice")
        header, extra = model_header(run), ""
    else:
        netlist = circuit.stimuli(supply, circuit.MID_CODE, model_fit.CHECK_VTUNE, noise=False)
        header = f"{model_header(run)}\n.include {run / 'cells.spice'}"
        extra = circuit.KICK
    oscillator = Oscillator(netlist, header, LO, 0.0, period)
    name = "model" if card else "transistors"
    deck = transient_deck(f"supply step, {name}", oscillator, extra, stop, circuit.STEP, ["v(lop)", "v(lon)"])
    waves, _ = run_batch(folder, {name: deck}, jobs=1, stop=stop)
    middles, frequency = cycle_frequency(waves[name])
    return middles - start, frequency


def curve_shape(run, folder):
    """Transistor frequency of one code on a 50 mV grid, run and measured as the model bench's block runs."""
    vdd = supply_of(run)
    header = f"{model_header(run)}\n.include {run / 'cells.spice'}"
    decks = {f"vtune{vtune}": bench.deck(f"code {SHAPE_CODE} vtune {vtune}", vdd, SHAPE_CODE, float(vtune),
                                         header=header) for vtune in SHAPE_GRID}
    waves, _ = run_batch(folder, decks, jobs=2, stop=bench.CYCLES * circuit.PERIOD)
    return np.array([bench.block_run(waves[f"vtune{vtune}"]).frequency for vtune in SHAPE_GRID])


def settle(time, frequency, window=20):
    """Frequency before the step, its final value, and when it stays within 0.1 MHz of it."""
    before = np.mean(frequency[(time < 0) & (time > -window * circuit.PERIOD)])
    final = np.mean(frequency[-window:])
    outside = np.flatnonzero(np.abs(frequency - final) > 0.1e6)
    return before, final, time[outside[-1] + 1] if len(outside) else time[0]


def write_card(run, corner, commit):
    text = (run / "gadrect_vco_card.spice").read_text().splitlines()
    title = (f"* gadrect_vco model card, corner {corner}, written by tools/model_records.py from the model bench's "
             f"fit on the extracted core at commit {commit}")
    path = ROOT / "model" / "cards" / f"gadrect_vco_{corner}.spice"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join([title] + text[1:]) + "\n")
    return path


def plot(curves, points, shape, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    for code in model_fit.CODES:
        curve, kvco = curves["tt"][code]
        line, = left.plot(GRID, curve / 1e6, linewidth=1.2, label=f"code {code}")
        left.plot(model_fit.FIT_VTUNE, np.array(points["tt"][code]) / 1e6, "o", markersize=3, color=line.get_color())
        right.plot(GRID, kvco / 1e6, linewidth=1.2, color=line.get_color())
        if code == SHAPE_CODE:
            left.plot(SHAPE_GRID, shape / 1e6, "x", markersize=4, color="black", label=f"code {code}, transistors")
            middles = 0.5 * (SHAPE_GRID[1:] + SHAPE_GRID[:-1])
            right.plot(middles, np.diff(shape) / np.diff(SHAPE_GRID) / 1e6, "x", markersize=4, color="black",
                       label=f"code {code}, transistors")
    left.axhspan(1550, 1650, color="0.9", zorder=0)
    left.set_xlabel("VTUNE (V)")
    left.set_ylabel("frequency (MHz)")
    left.set_title("tt: model curves, block runs as dots", fontsize=9)
    right.legend(fontsize=6)
    left.legend(fontsize=6, ncol=2)
    right.set_xlabel("VTUNE (V)")
    right.set_ylabel("Kvco (MHz/V)")
    right.set_title("tt: model Kvco, transistor slopes as crosses", fontsize=9)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_step(steps, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, (time, frequency) in steps.items():
        before = np.mean(frequency[(time < 0) & (time > -20 * circuit.PERIOD)])
        shown = time > -30e-9
        axis.plot(time[shown] * 1e9, (frequency[shown] - before) / 1e6, linewidth=1, label=name)
    axis.set_xlabel(f"time from the {STEP_VOLTS * 1e3:.0f} mV supply step (ns)")
    axis.set_ylabel("frequency change (MHz)")
    axis.set_title("tt, mid code, VTUNE 0.8 V", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the --out folder of a signoff sim of the model bench")
    parser.add_argument("--commit", required=True, help="the commit that the model bench ran on")
    arguments = parser.parse_args()
    runs = corner_runs(arguments.folder.resolve())
    work = arguments.folder.resolve() / "records"

    # the same ngspice settings as the bench, the model's osdi among them
    init = arguments.folder.resolve() / "spice"
    if not (init / ".spiceinit").exists():
        raise SystemExit(f"{init / '.spiceinit'} is missing")
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    curves, points = {}, {}
    for corner, run in runs.items():
        curves[corner] = tuning_curves(run, work / corner)
        points[corner] = block_points(run / "command.log")
        print(f"{corner}: card {write_card(run, corner, arguments.commit).relative_to(ROOT)}")
        for code in model_fit.CODES:
            curve, kvco = curves[corner][code]
            print(f"{corner} code {code}: {curve[0] / 1e6:.1f} to {curve[-1] / 1e6:.1f} MHz, "
                  f"Kvco {kvco.min() / 1e6:.1f} to {kvco.max() / 1e6:.1f} MHz/V, "
                  f"{kvco[np.flatnonzero(GRID == 0.8)[0]] / 1e6:.1f} MHz/V at 0.8 V")

    shape = curve_shape(runs["tt"], work / "shape")
    model_shape = curves["tt"][SHAPE_CODE][0][np.searchsorted(GRID, SHAPE_GRID)]
    error = model_shape - shape
    print(f"tt code {SHAPE_CODE}, transistors against the model on a 50 mV grid: the model is "
          f"{error.min() / 1e6:.2f} to {error.max() / 1e6:.2f} MHz off; transistor slope "
          f"{np.max(np.diff(shape) / np.diff(SHAPE_GRID)) / 1e6:.1f} MHz/V at most")
    for vtune, value, off in zip(SHAPE_GRID, shape, error):
        print(f"  {vtune:.2f} V: {value / 1e6:.2f} MHz, model {off / 1e6:+.2f} MHz")

    steps = {}
    for name, card in (("model", True), ("transistors, extracted core", False)):
        time, frequency = supply_step(runs["tt"], work / "step", card)
        before, final, settled = settle(time, frequency)
        print(f"supply step at tt, {name}: {before / 1e6:.2f} MHz before, {final / 1e6:.2f} MHz after "
              f"({(final - before) / STEP_VOLTS / 1e6:.2f} MHz/V), within 0.1 MHz of the final value "
              f"{settled * 1e9:.1f} ns after the step")
        steps[name] = (time, frequency)

    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot(curves, points, shape, plots / "tuning_curves.png")
    plot_step(steps, plots / "supply_step.png")
    print(f"wrote {plots / 'tuning_curves.png'} and {plots / 'supply_step.png'}")


if __name__ == "__main__":
    main()
