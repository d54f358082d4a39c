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
from baseline_tank import baseline_netlist  # noqa: E402
from gadrect import circuit  # noqa: E402


def netlist_with(folder, name, tank_text):
    """The cell netlist of this run with its vco_tank taken from ``tank_text``."""
    body = "".join(line + "\n" for line in tank_text.splitlines()
                   if line.strip() and not line.lstrip().lower().startswith((".subckt", ".ends", "*")))
    path = folder / f"{name}_cells.spice"
    path.write_text(phase_noise.replace_tank(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), body))
    return path


def floor_and_corner(results):
    """1/f^2 floor at 1 MHz and 1/f^3 corner, fitting A/f^2 + B/f^3 through both offsets."""
    near, far = 10 ** (results["100k"] / 10), 10 ** (results["1m"] / 10)
    matrix = np.array([[1e-10, 1e-15], [1e-12, 1e-18]])
    white, flicker = np.linalg.solve(matrix, [near, far])
    if white <= 0:
        raise SystemExit(f"no 1/f^2 part in {results}")
    return white * 1e-12, max(flicker, 0.0) / white


def estimate(name, netlist):
    """One phase-noise estimate in its own process, with its printout."""
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    printout = io.StringIO()
    with contextlib.redirect_stdout(printout):
        carrier, results, _ = phase_noise.main(label=f"_{name}")
    return carrier, results, "".join(f"{name}: {line}\n" for line in printout.getvalue().splitlines())


def main():
    _, _, folder = circuit.corner()
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    netlists = {"class_f3": cells, "baseline": netlist_with(folder, "baseline", baseline_netlist(cells.read_text()))}
    with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as pool:
        estimates = dict(zip(netlists, pool.map(estimate, netlists, netlists.values())))
    runs = {}
    for name, (carrier, results, log) in estimates.items():
        print(log, end="")
        floor, corner = floor_and_corner(results)
        runs[name] = (carrier, results, floor, corner)
        print(f"{name}: carrier {carrier / 1e6:.1f} MHz, 100 kHz {results['100k']:.2f} dBc/Hz, "
              f"1/f2 floor {10 * np.log10(floor):.2f} dBc/Hz at 1 MHz, 1/f3 corner {corner / 1e3:.0f} kHz")

    carrier, results, floor, _ = runs["class_f3"]
    base_carrier, base_results, base_floor, _ = runs["baseline"]
    referred = 20 * np.log10(carrier / base_carrier)
    print(f"baseline referred to the class-f3 carrier by {referred:.2f} dB")
    print(f"floor difference at 1 MHz, referred: {10 * np.log10(base_floor / floor) + referred:.2f} dB")
    print(f"gain100k_db = {base_results['100k'] + referred - results['100k']:.2f}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
