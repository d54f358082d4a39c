#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from baseline import netlist_with, schematic_core  # noqa: E402
from baseline_tank import baseline_netlist  # noqa: E402
from gadrect import circuit, measure  # noqa: E402
from gadrect.isf_runner import Oscillator, SimulationError, run_batch, transient_deck  # noqa: E402

OUT = ROOT / "doc" / "plots"
SCRATCH = ROOT / "build" / "plots"
SIZE = (6, 3.5)
DPI = 100
MAX_BYTES = 200_000

CYCLES = 400
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 50
SETTLE_DRIFT = 0.02
SHOWN_CYCLES = 2

OFFSETS = {"100k": "100 kHz", "1m": "1 MHz"}
SHOWN_TERMS = 8
COLOURS = {"100k": "tab:blue", "1m": "tab:orange", "class_f3": "tab:red", "baseline": "tab:gray"}

# circuit files whose state the plots stand for
CIRCUIT = ("cells", "layout", "benches", "gadrect", "signoff")

TERM = re.compile(r"term at (100k|1m): (\S(?:.*\S)?) (-?(?:\d+(?:\.\d*)?|inf)) dBc/Hz")
TOTAL = re.compile(r"pn(100k|1m)_dbc = (-?\d+(?:\.\d*)?)")


class LogError(ValueError):
    pass


def parse_log(text, source="log"):
    """{offset: ({term: dBc/Hz}, total dBc/Hz)} from a phase_noise printout.

    Both offsets must list the same terms and a total each, and the terms
    must add up to the total as powers, so that a cut or garbled printout
    raises LogError instead of giving a short list.
    """
    terms = {offset: {} for offset in OFFSETS}
    totals = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("term at"):
            found = TERM.fullmatch(line)
            if not found:
                raise LogError(f"{source}:{number}: cannot read {line!r}")
            offset, name, value = found.groups()
            if name in terms[offset]:
                raise LogError(f"{source}:{number}: term {name!r} at {offset} given twice")
            terms[offset][name] = float(value)
        elif line.startswith(("pn1m_dbc", "pn100k_dbc")):
            found = TOTAL.fullmatch(line)
            if not found:
                raise LogError(f"{source}:{number}: cannot read {line!r}")
            offset, value = found.groups()
            if offset in totals:
                raise LogError(f"{source}:{number}: pn{offset}_dbc given twice")
            totals[offset] = float(value)

    for offset in OFFSETS:
        if not terms[offset]:
            raise LogError(f"{source}: no 'term at {offset}' line")
        if offset not in totals:
            raise LogError(f"{source}: no pn{offset}_dbc line")
    only = set(terms["100k"]) ^ set(terms["1m"])
    if only:
        raise LogError(f"{source}: terms {sorted(only)} are given at one offset only")
    for offset in OFFSETS:
        summed = power_sum(terms[offset].values())
        if not abs(summed - totals[offset]) <= 0.1:
            raise LogError(f"{source}: terms at {offset} add up to {summed:.2f} dBc/Hz, "
                           f"the printout's total is {totals[offset]:.2f}")
    return {offset: (terms[offset], totals[offset]) for offset in OFFSETS}


def power_sum(values):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(sum(10 ** (value / 10) for value in values)))


def commit():
    """Short hash of HEAD, marked when the circuit files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", *CIRCUIT)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"datasheet_plots: no commit to name the run by: {error}") from None
    return f"{head} with local changes" if changed else head


def run_files(log):
    """Header, cell netlist, corner, supply, core view and ngspice init folder of the run that wrote ``log``."""
    folder = log.parent
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise SystemExit(f"datasheet_plots: {path} missing, the log must sit in a signoff sim run folder")
    header_text = header.read_text()
    corner = re.match(r"\* (\S+)\n", header_text)
    vdd = re.search(r"^\.param vdd=(\S+)$", header_text, re.M)
    if not corner or not vdd:
        raise SystemExit(f"datasheet_plots: {header} names no corner or vdd")
    init = next((parent / "spice" for parent in folder.parents if (parent / "spice" / ".spiceinit").is_file()), None)
    if init is None:
        raise SystemExit(f"datasheet_plots: no spice/.spiceinit above {folder}")
    extracted = re.search(r"^\* vco_core, extracted", cells.read_text(), re.M)
    view = "extracted core" if extracted else "schematic core"
    return header, cells, corner.group(1), float(vdd.group(1)), view, init


def tank_waves(header, cells, vdd, view, init):
    """Steady tank voltage of the class-F3 and the baseline oscillator at mid code and VTUNE 0.8 V."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    text = cells.read_text()

    # the baseline as its bench builds it, on the schematic core
    schematic = schematic_core(text)
    baseline = netlist_with(SCRATCH, "baseline", schematic, baseline_netlist(schematic))
    tanks = {"class_f3": (cells, f"class-F3, {view}"),
             "baseline": (baseline, "baseline, traps shorted, schematic core")}

    stop = CYCLES * circuit.PERIOD
    decks = {}
    for name, (netlist, _) in tanks.items():
        deck_header = f".include {header}\n.include {netlist}\n.options reltol=1e-4"
        oscillator = Oscillator(circuit.stimuli(vdd, circuit.MID_CODE, 0.8), deck_header, circuit.TANK, 0.0,
                                circuit.PERIOD)
        decks[name] = transient_deck(f"{name} tank, mid code, vtune 0.8", oscillator, "", stop,
                                     circuit.PERIOD / STEPS_PER_CYCLE, oscillator.vectors())
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    try:
        waves, _ = run_batch(SCRATCH, decks, 2, stop)
    except SimulationError as error:
        raise SystemExit(f"datasheet_plots: {error}") from None

    result = {}
    for name, (_, label) in tanks.items():
        time = waves[name]["time"]
        tank = waves[name]["v(xdut.tp)"] - waves[name]["v(xdut.tn)"]
        _, swing = measure.swing_envelope(time, tank, "rise")
        if len(swing) < SETTLE_CYCLES:
            raise SystemExit(f"datasheet_plots: {name} tank holds {len(swing)} whole cycles, "
                             f"{SETTLE_CYCLES} needed to call it settled")
        last = swing[-SETTLE_CYCLES:]
        drift = (last.max() - last.min()) / last.mean()
        if drift >= SETTLE_DRIFT:
            raise SystemExit(f"datasheet_plots: {name} tank has not settled, its envelope moves "
                             f"{100 * drift:.2f}% over the last {SETTLE_CYCLES} cycles")
        edges = measure.crossings(time, tank, "rise")
        period = (edges[-1] - edges[-1 - SETTLE_CYCLES]) / SETTLE_CYCLES
        result[name] = {"label": label, "time": time, "tank": tank, "edges": edges, "period": period,
                        "peak": last[-1] / 2, "drift": drift}
    return result


def plot_waveforms(waves, corner, run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, wave in waves.items():
        start = wave["edges"][-1 - SHOWN_CYCLES]
        shown = (wave["time"] >= start) & (wave["time"] <= wave["edges"][-1])
        phase = (wave["time"][shown] - start) / wave["period"]
        label = (f"{wave['label']}\n{1e-6 / wave['period']:.1f} MHz, {wave['peak']:.3f} V peak")
        axes.plot(phase, wave["tank"][shown], color=COLOURS[name], label=label)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(0, SHOWN_CYCLES)
    axes.set_xlabel("time / own period")
    axes.set_ylabel("v(TP) - v(TN) (V)")
    axes.set_title(f"Tank voltage, {corner}, code {circuit.MID_CODE}, VTUNE 0.8 V ({run})", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def plot_terms(results, corner, view, run, path):
    # largest terms by their distance from the total at either offset, the rest summed
    distance = {name: max(terms[name] - total for terms, total in results.values())
                for name in results["100k"][0]}
    ranked = [name for name in sorted(distance, key=distance.get, reverse=True) if np.isfinite(distance[name])]
    shown, rest = ranked[:SHOWN_TERMS], [name for name in results["100k"][0] if name not in ranked[:SHOWN_TERMS]]
    rows = {name: {offset: results[offset][0][name] for offset in OFFSETS} for name in shown}
    if rest:
        summed = {offset: power_sum(results[offset][0][name] for name in rest) for offset in OFFSETS}
        if all(np.isfinite(value) for value in summed.values()):
            rows[f"other {len(rest)} terms, power sum"] = summed

    values = [value for row in rows.values() for value in row.values() if np.isfinite(value)]
    floor = 10 * np.floor(min(values) / 10) - 5
    top = 10 * np.ceil(max(total for _, total in results.values()) / 10) + 5
    figure, axes = plt.subplots(figsize=SIZE)
    height = 0.38
    positions = np.arange(len(rows))
    for index, (offset, label) in enumerate(OFFSETS.items()):
        level = [row[offset] for row in rows.values()]
        bars = [max(value - floor, 0) if np.isfinite(value) else 0 for value in level]
        axes.barh(positions + (index - 0.5) * height, bars, height, left=floor, color=COLOURS[offset],
                  label=f"terms at {label}")
        total = results[offset][1]
        axes.axvline(total, color=COLOURS[offset], linestyle="--", linewidth=1.2,
                     label=f"total at {label}: {total:.2f} dBc/Hz")
    axes.set_yticks(positions, list(rows), fontsize=7)
    axes.invert_yaxis()
    axes.set_xlim(floor, top)
    axes.set_xlabel("dBc/Hz (estimate)")
    axes.tick_params(axis="x", labelsize=8)
    axes.set_title(f"Phase-noise estimate of the class-F3 VCO, its terms\nphase_noise, {corner}, {view} ({run})",
                   fontsize=9)
    axes.grid(axis="x", alpha=0.3)
    figure.legend(fontsize=7, loc="lower center", ncol=2, frameon=False)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    save(figure, path)


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise SystemExit(f"datasheet_plots: {path} is {size} bytes, over {MAX_BYTES}")
    return size


def main():
    parser = argparse.ArgumentParser(description="datasheet plots of the tank waveforms and the phase-noise terms")
    parser.add_argument("log", type=Path, help="command.log of a phase_noise run of signoff sim")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()

    log = args.log.resolve()
    try:
        results = parse_log(log.read_text(), str(args.log))
    except OSError as error:
        raise SystemExit(f"datasheet_plots: {error}") from None
    except LogError as error:
        raise SystemExit(f"datasheet_plots: {error}") from None
    header, cells, corner, vdd, view, init = run_files(log)
    run = f"commit {commit()}"

    path = args.out / "phase_noise_terms.png"
    plot_terms(results, corner, view, run, path)
    print(f"{path}: phase_noise at {corner}, "
          f"class-F3 oscillator, {view}, {run}, from {args.log}")
    for offset in OFFSETS:
        terms, total = results[offset]
        print(f"  pn{offset}_dbc = {total:.2f}, {len(terms)} terms")

    waves = tank_waves(header, cells, vdd, view, init)
    path = args.out / "tank_waveforms.png"
    plot_waveforms(waves, corner, run, path)
    print(f"{path}: own transients at {corner}, "
          f"code {circuit.MID_CODE}, VTUNE 0.8 V, {CYCLES} cycles, {run}, header and cells of {log.parent}")
    for wave in waves.values():
        print(f"  {wave['label']}: period {wave['period'] * 1e12:.2f} ps ({1e-6 / wave['period']:.2f} MHz), "
              f"final swing {wave['peak']:.4f} V peak, envelope within {100 * wave['drift']:.2f}% "
              f"over the last {SETTLE_CYCLES} cycles")


if __name__ == "__main__":
    main()
