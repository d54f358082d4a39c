import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from gadrect import circuit  # noqa: E402
from gadrect.isf_runner import run_batch  # noqa: E402
from phase_noise import replace_tank  # noqa: E402
from tank_ac import tank_subckt  # noqa: E402

RATIOS = (1.3, 1.4, 1.5, 1.6)
CELL_RATIO = 1.5
TARGET = 2.0
SERIES = np.round(np.arange(0.0, 4.0001, 0.05), 3)
LOW_BY = 0.05


def bench_circuit():
    """The circuit part of the loop-gain bench, with its own includes taken out."""
    text = (ROOT / "benches" / "core_loop_gain.spice").read_text()
    body = text.split("\n.control", 1)[0].splitlines()[1:]
    return "\n".join(line for line in body if not line.lower().startswith(".include"))


def top_cell():
    """The top cell with the whole series resistance of a side in one swept resistor.

    The leads keep their kit resistors and capacitance, but 5000 times wider,
    so that the swept resistor, between the core's pins and the leads, stands for
    lead and drawn core together.
    """
    text = (ROOT / "cells" / "gadrect_vco.spice").read_text()
    text = re.sub(r"(?m)^(?!\*)(.*)$", lambda match: re.sub(r"\bT([PN])\b", r"PIN\1", match[1]), text)
    text, cores = re.subn(r"(?im)^xcore\s+PINP\s+PINN\s", "xcore TP TN ", text)
    if cores != 1:
        raise SystemExit("the top cell no longer places xcore on TP and TN")
    text, leads = re.subn(r"(?im)^(rlead[pn]\s.*\bw=)(\S+)", lambda match: match[1] + str(5000 * float(match[2])), text)
    if leads != 2:
        raise SystemExit(f"{leads} lead resistors in the top cell, not two")
    text = re.sub(r"(?im)^\.ends gadrect_vco", "xdrawn TP TN PINP PINN vco_core_drawn\n.ends gadrect_vco", text)
    return text + "\n.subckt vco_core_drawn TP TN PINP PINN\nrseriesp TP PINP 0.001\nrseriesn TN PINN 0.001\n.ends vco_core_drawn\n"


def lead_alone():
    """One lead resistor as drawn, on its own, for its resistance at the corner."""
    text = (ROOT / "cells" / "gadrect_vco.spice").read_text()
    words = re.search(r"(?im)^rleadp\s+\S+\s+\S+\s+(.*)$", text)[1]
    return f"rleadalone leadalone 0 {words}\nvleadalone leadalone 0 0"


def tank_body(ratio):
    if ratio == CELL_RATIO:
        return None
    lines = tank_subckt("vco_tank", ratio)
    return "".join(line + "\n" for line in lines[1:-1])


def deck(cells_path, top_path, vdd):
    low = vdd - LOW_BY
    lines = ["* series budget", circuit.signoff_header().replace(os.environ["SIGNOFF_NETLIST"], str(cells_path)),
             f".include {top_path}", f".include {ROOT / 'benches' / 'mixer_lo_load.spice'}",
             bench_circuit().replace("{vdd}", f"{vdd}"), lead_alone(), ".control", "set num_threads=1"]
    for source in ("vsupply", "vbit2", "vmixer", "vsupplyalone", "vbit2alone"):
        lines.append(f"alter {source} dc = {low}")
    lines += ["op", "let lead = @rleadalone[resistance]", 'echo "lead_ohm = $&lead"']
    for series in SERIES:
        lines += [f"alter r.xdut.xdrawn.rseriesp = {max(series, 1e-3)}",
                  f"alter r.xdut.xdrawn.rseriesn = {max(series, 1e-3)}",
                  "ac lin 801 1.2g 2.0g",
                  "let y_all = 1/(v(xdut.tp) - v(xdut.tn))",
                  "let y_core = 1/(v(tpalone) - v(tnalone))",
                  "let b_all = imag(y_all)",
                  "let g_core = real(y_core)",
                  "let g_load = real(y_all) - real(y_core)",
                  "meas ac f0 when b_all=0 rise=1",
                  "meas ac g_core_f0 find g_core at=f0",
                  "meas ac g_load_f0 find g_load at=f0",
                  "let gain = -g_core_f0/g_load_f0",
                  "let f0_mhz = f0/1e6",
                  f'echo "point {series} $&gain $&f0_mhz"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def crossing(series, gains):
    """Series resistance at which the loop gain falls to the target, None below the sweep's start."""
    if gains[0] < TARGET:
        return None
    below = np.nonzero(gains < TARGET)[0]
    if not len(below):
        raise SystemExit(f"the loop gain stays above {TARGET} up to {series[-1]} ohm a side")
    index = below[0]
    return float(np.interp(TARGET, gains[index::-1][:2], series[index::-1][:2]))


def main():
    name, vdd, folder = circuit.corner()
    folder = folder / "budget"
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top_path = folder / "gadrect_vco_lumped.spice"
    top_path.write_text(top_cell())

    decks = {}
    for ratio in RATIOS:
        body = tank_body(ratio)
        cells_path = folder / f"cells_k{ratio}.spice"
        cells_path.write_text(cells if body is None else replace_tank(cells, body))
        decks[f"k{ratio}"] = deck(cells_path, top_path, vdd)
    run_batch(folder, decks, jobs=2)

    print(f"series budget a side for a loop gain of {TARGET} at {name}, {vdd - LOW_BY:.2f} V, mid code")
    print("| trap ratio | loop gain, no series r | loop gain, lead alone | f0 | series budget a side | lead | left for the core |")
    print("|---|---|---|---|---|---|---|")
    for ratio in RATIOS:
        log = (folder / f"k{ratio}.log").read_text()
        lead = float(re.search(r"^lead_ohm = (\S+)", log, re.M).group(1))
        points = np.array([[float(word) for word in match] for match in
                           re.findall(r"^point (\S+) (\S+) (\S+)", log, re.M)])
        if len(points) != len(SERIES):
            raise SystemExit(f"k{ratio}: {len(points)} of {len(SERIES)} loop-gain points, see {folder}/k{ratio}.log")
        series, gains, f0 = points.T
        budget = crossing(series, gains)
        with_lead = float(np.interp(lead, series, gains))
        total = "none" if budget is None else f"{budget:.2f} ohm"
        left = f"{budget - lead:.2f} ohm" if budget is not None and budget > lead else "none"
        print(f"| {ratio} | {gains[0]:.2f} | {with_lead:.2f} | {f0[0]:.0f} MHz | {total} | {lead:.2f} ohm | {left} |")
        if budget is not None:
            print(f"budget_k{str(ratio).replace('.', 'p')}_ohm = {budget:.3f}")
    print(f"cpu_s = {circuit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
