import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import measure, netlist, raw, runlog  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tank_diagnostics  # noqa: E402

CYCLES = 50
START = "xdut.xcore.start"
# each filtered node and the unfiltered node it settles to
FILTERED = {"xdut.xcore.tail_gate": "xdut.nbias", "xdut.xcore.var_bias": "xdut.vref"}
ERROR_AT = 300e-9
# the deck saves the parameters of these only
PAIR = ("xmn1", "xmp1")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    waves, time = finished_run(folder)
    tank = waves["xdut.tp"] - waves["xdut.tn"]
    lo = waves["lop"] - waves["lon"]
    supply = -waves["i(vsupply)"]

    # the tank must be alive and settled before any figure counts
    print(f"tank_vppd_mv = {measure.final_swing(time, tank, 'rise') * 1e3:.1f}")
    print(f"t90_ns = {measure.t90(time, tank, 'rise', 0.0) * 1e9:.2f}")
    edges = measure.crossings(time, lo, "rise")
    if len(edges) < CYCLES + 1:
        raise SystemExit(f"{len(edges)} rising crossings at the mixer's gates")
    print(f"f_mhz = {CYCLES / (edges[-1] - edges[-1 - CYCLES]) / 1e6:.3f}")
    print(f"lo_vppd_mv = {measure.least_swing(time, lo, 'rise', CYCLES) * 1e3:.1f}")
    print(f"idd_ma = {measure.cycle_average(time, supply, tank, 'rise', CYCLES) * 1e3:.3f}")
    print(f"idd90_ns = {supply_t90(time, supply, tank) * 1e9:.2f}")

    text = (folder / "run.sp").read_text() + (folder / "cells.spice").read_text()
    devices = {path: terminals for path, terminals in netlist.transistors(text).items() if path.startswith("xdut.")}
    edges = measure.crossings(time, tank, "rise")
    window = (edges[-1 - CYCLES], edges[-1])
    traces = {}
    for path, terminals in devices.items():
        traces[path] = {name: node_voltage(waves, node, time) for name, node in terminals.items()}
    volts, device, pair = measure.max_terminal_voltage(time, traces, window)
    print(f"vmos_max_v = {volts:.4f}")
    print(f"vmos_device: {device} {pair[0]}-{pair[1]}")

    # diagnostics with no row
    figures = tank_diagnostics.report(time, lambda name: raw_vector(waves, name), "mid code", text, PAIR)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # fast start: release time, and each filtered node against its source's final level
    release = measure.last_crossing(time, waves[START] - 0.5 * waves["vdd"], "fall")
    print(f"release_ns = {release * 1e9:.1f}")
    for node, source in FILTERED.items():
        means, middle = cycle_means(time, waves[node], edges)
        source_means, _ = cycle_means(time, waves[source], edges)
        final = float(source_means[-CYCLES:].mean())
        at = float(np.interp(ERROR_AT, middle, means))
        name = node.rsplit(".", 1)[-1]
        print(f"{name}_error_mv = {(at - final) * 1e3:.3f}")
        print(f"{name}_final_error_mv = {(means[-CYCLES:].mean() - final) * 1e3:.3f}")


def finished_run(folder):
    """Waveforms and time of the run in ``folder``, which must have reached its deck's stop time with a clean log."""
    try:
        runlog.check_log(folder / "run.log")
        waves = raw.read_raw(folder / "top.raw")
        runlog.check_reached(waves["time"], runlog.transient_stop((folder / "run.sp").read_text()), "top")
    except (runlog.RunLogError, raw.RawError) as error:
        raise SystemExit(f"top: {error}") from None
    return waves, waves["time"]


def cycle_means(time, wave, edges):
    """Mean of ``wave`` over each cycle between ``edges``, and each cycle's middle."""
    means = np.array([measure._integral(time, wave, a, b) / (b - a) for a, b in zip(edges[:-1], edges[1:])])
    return means, 0.5 * (edges[:-1] + edges[1:])


def node_voltage(waves, node, time):
    if node == "0":
        return 0.0 * time
    if node not in waves:
        raise SystemExit(f"top.raw lacks {node}: add it to the bench's .save lines")
    return waves[node]


def raw_vector(waves, name):
    for key in (name, f"@m.{name}"):
        if key in waves:
            return waves[key]
    raise KeyError(name)


def supply_t90(time, supply, tank):
    """Delay until the per-cycle supply current stays above 90% of its final value."""
    means, middle = cycle_means(time, supply, measure.crossings(time, tank, "rise"))
    final = sum(means[-CYCLES:]) / CYCLES
    below = [index for index, value in enumerate(means) if value < 0.9 * final]
    if not below:
        return middle[0]
    if below[-1] == len(means) - 1:
        raise SystemExit("supply current ends below 90% of its final value")
    return middle[below[-1] + 1]


if __name__ == "__main__":
    main()
