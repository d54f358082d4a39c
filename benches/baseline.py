import contextlib
import io
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import phase_noise  # noqa: E402
import tank_diagnostics  # noqa: E402
from baseline_tank import baseline_netlist  # noqa: E402
from gadrect import circuit, netlist  # noqa: E402
from gadrect.isf_runner import Oscillator, run_batch, transient_deck  # noqa: E402
from tuning import BOTTOM, TOP, wave_vector  # noqa: E402

DIAGNOSTIC_CYCLES = 250
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "vco_core.spice"

# each estimate runs two simulations at once; a shared machine may ask for one estimate at a time
ESTIMATES_AT_ONCE = int(os.environ.get("GADRECT_ESTIMATES_AT_ONCE", "2"))


def netlist_with(folder, name, cells, tank_text):
    """The cell netlist ``cells`` with its vco_tank taken from ``tank_text``."""
    body = "".join(line + "\n" for line in tank_text.splitlines()
                   if line.strip() and not line.lstrip().lower().startswith((".subckt", ".ends", "*")))
    path = folder / f"{name}_cells.spice"
    path.write_text(phase_noise.replace_tank(cells, body))
    return path


def schematic_core(cells):
    """The cell netlist with vco_core taken from its schematic, drawn or not, its varactor fingers folded."""
    schematic = netlist.merge_varactors(SCHEMATIC.read_text())[0]
    try:
        start, end = netlist.subcircuit_block(cells, "vco_core")
        first, last = netlist.subcircuit_block(schematic, "vco_core")
    except netlist.NetlistError as error:
        raise SystemExit(f"vco_core in the cell netlist or its schematic: {error}") from None
    return cells[:start] + schematic[first:last] + cells[end:]


def floor_and_corner(results):
    """1/f^2 floor at 1 MHz and 1/f^3 corner, fitting A/f^2 + B/f^3 through both offsets."""
    near, far = 10 ** (results["100k"] / 10), 10 ** (results["1m"] / 10)
    matrix = np.array([[1e-10, 1e-15], [1e-12, 1e-18]])
    white, flicker = np.linalg.solve(matrix, [near, far])
    if white <= 0:
        raise SystemExit(f"no 1/f^2 part in {results}")
    return white * 1e-12, max(flicker, 0.0) / white


def gain_100k(carrier, results, base_carrier, base_results):
    """Baseline's 100 kHz noise referred to the class-F3 carrier, less the class-F3 figure, and the referral, in dB."""
    referred = 20 * np.log10(carrier / base_carrier)
    return base_results["100k"] + referred - results["100k"], referred


def estimate(name, netlist):
    """One phase-noise estimate in its own process, with its printout."""
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    printout = io.StringIO()
    with contextlib.redirect_stdout(printout):
        carrier, results, _ = phase_noise.main(label=f"_{name}")
    return carrier, results, "".join(f"{name}: {line}\n" for line in printout.getvalue().splitlines())


def diagnostics(folder, netlist):
    """V3/V1 and triode shares of the baseline at mid code and both band ends."""
    _, vdd, _ = circuit.corner()
    header = circuit.signoff_header().replace(os.environ["SIGNOFF_NETLIST"], str(netlist))
    stop = DIAGNOSTIC_CYCLES * circuit.PERIOD
    cells = netlist.read_text()
    points = {"mid code": (circuit.MID_CODE, 0.8), "band bottom": BOTTOM, "band top": TOP}
    decks = {}
    for label, (code, vtune) in points.items():
        oscillator = Oscillator(circuit.stimuli(vdd, code, vtune), header, circuit.TANK, 0.0, circuit.PERIOD)
        decks[label.replace(" ", "_")] = transient_deck(f"baseline {label}", oscillator, "", stop, circuit.STEP,
                                                        tank_diagnostics.vectors(cells))
    waves, _ = run_batch(folder / "baseline_diagnostics", decks, 2, stop)
    for label, (code, vtune) in points.items():
        wave = waves[label.replace(" ", "_")]
        tank_diagnostics.report(wave["time"], lambda name: wave_vector(wave, name),
                                f"baseline {label}, code {code} vtune {vtune}", cells)


def main():
    _, _, folder = circuit.corner()
    folder.mkdir(parents=True, exist_ok=True)
    # the row is judged on the schematic core, as the specification's row says
    text = schematic_core(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    cells = folder / "schematic_cells.spice"
    cells.write_text(text)
    print("core: schematic, for both tanks")
    netlists = {"class_f3": cells, "baseline": netlist_with(folder, "baseline", text, baseline_netlist(text))}
    with ProcessPoolExecutor(ESTIMATES_AT_ONCE, mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {name: pool.submit(estimate, name, path) for name, path in netlists.items()}
    runs, failures = {}, {}
    for name, future in futures.items():
        # one tank that stops must not hide the other's figures
        try:
            carrier, results, log = future.result()
        except (Exception, SystemExit) as error:
            failures[name] = f"{type(error).__name__}: {error}"
            print(f"{name}: no estimate, {failures[name]}")
            continue
        print(log, end="")
        floor, corner = floor_and_corner(results)
        runs[name] = (carrier, results, floor, corner)
        print(f"{name}: carrier {carrier / 1e6:.1f} MHz, 100 kHz {results['100k']:.2f} dBc/Hz, "
              f"1/f2 floor {10 * np.log10(floor):.2f} dBc/Hz at 1 MHz, 1/f3 corner {corner / 1e3:.0f} kHz")

    if failures:
        raise SystemExit("; ".join(f"{name}: {error}" for name, error in failures.items()))
    carrier, results, floor, _ = runs["class_f3"]
    base_carrier, base_results, base_floor, _ = runs["baseline"]
    gain, referred = gain_100k(carrier, results, base_carrier, base_results)
    print(f"baseline referred to the class-f3 carrier by {referred:.2f} dB")
    print(f"floor difference at 1 MHz, referred: {10 * np.log10(base_floor / floor) + referred:.2f} dB")
    print(f"gain100k_db = {gain:.2f}")

    # diagnostics with no row
    diagnostics(folder, netlists["baseline"])
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
