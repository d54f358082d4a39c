#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

from baseline_tank import CELL, TrapError, baseline_netlist, find_traps, instance, subcircuit  # noqa: E402

F0 = 1.6e9
L_EFF = 1.75e-9
C_MID = 1 / ((2 * math.pi * F0) ** 2 * L_EFF)
C_MIN = 4.3e-12
C_MAX = 7.1e-12
K_SWEEP = (1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0)

# small-signal loop gain of the cross pairs is (gmn + gmp) / 2 * Z(f0)
CORE_CURRENT = 3.5e-3
LOOP_GAIN = 2.0

# nominal band that the bank and varactor must reach
F_LOW = 1461e6
F_HIGH = 1742e6

MIM_SIDE_MAX = 30.0
MIM_GRID = 0.01
FREQUENCY_START = 0.5e9
FREQUENCY_STOP = 8e9
FREQUENCY_STEP = 1e6


def trap_values(k, l_eff=L_EFF, f0=F0):
    """L1, Lt and Ct that put the lossless peaks at f0 and 3 f0 with the trap at k f0."""
    below = 1 / (1 - 1 / k**2)
    above = 1 / (1 - 9 / k**2)
    lt = 8 * l_eff / (9 * (below - above))
    l1 = l_eff - below * lt
    ct = 1 / ((2 * math.pi * k * f0) ** 2 * lt)
    return l1, lt, ct


def lossless_capacitance(frequency, l1, lt, ct):
    """C a side that resonates the lossless tank at a frequency below the trap."""
    omega_squared = (2 * math.pi * frequency) ** 2
    return 1 / (omega_squared * (l1 + lt / (1 - omega_squared * lt * ct)))


def ind_q8_impedance(frequency, inductance, f0=F0):
    reactance = 2 * math.pi * f0 * inductance
    series = 3 / 32 * reactance + 2j * math.pi * np.asarray(frequency) * inductance
    parallel = 32 * reactance
    return series * parallel / (series + parallel)


def tank_impedance(frequency, l1, lt, ct, c):
    """Differential impedance of the lossy tank with C a side to ground."""
    omega = 2 * math.pi * np.asarray(frequency)
    trap = 1 / (1 / ind_q8_impedance(frequency, lt) + 1j * omega * ct)
    branch = ind_q8_impedance(frequency, l1) + trap
    return 2 / (1 / branch + 1j * omega * c)


def kit_file(name):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous" / name
    if not path.is_file():
        raise RuntimeError(f"{path}: missing")
    return path


def kit_mim(cap="nom"):
    """Area capacitance (F/um2) and edge bias (um) of cap_mim_m3_1 at a cap corner."""
    text = kit_file(f"parameters_cap_{cap}.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+.\deE]+)\+corner_factor\*([-+.\deE]+)\}}", text)
        if not match:
            raise RuntimeError(f"{name} not found in parameters_cap_{cap}.spice")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_capacitance(side_w, side_l, count, cap="nom"):
    area, bias = kit_mim(cap)
    return count * area * (side_w + bias) * (side_l + bias)


def mim_units(capacitance, cap="nom"):
    """Square units of at most 30 um a side, on the grid, for a capacitance."""
    area, bias = kit_mim(cap)
    count = math.ceil(capacitance / (area * (MIM_SIDE_MAX + bias) ** 2))
    side = round((math.sqrt(capacitance / count / area) - bias) / MIM_GRID) * MIM_GRID
    return count, round(side, 3)


def mim_line(name, plus, minus, capacitance):
    count, side = mim_units(capacitance)
    return f"{name} {plus} {minus} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g} m={count}"


def tank_subckt(name, k):
    l1, lt, ct = trap_values(k)
    lines = [f".subckt {name} TP TN"]
    for side in "PN":
        port = "TP" if side == "P" else "TN"
        lines += [
            f"xl1{side} {port} TRAP{side} ind_q8 l={l1 * 1e9:.4f}n",
            f"xlt{side} TRAP{side} CT ind_q8 l={lt * 1e9:.4f}n",
            mim_line(f"xct{side}", f"TRAP{side}", "CT", ct),
        ]
    return lines + [f".ends {name}"]


def cell_values(text, cap="nom"):
    """L1, Lt and Ct of the cell, read from its netlist."""
    traps = find_traps(text)
    trap_lines = {line for _, inductor, capacitors in traps for line in [inductor, *capacitors]}
    _, body = subcircuit(text)
    mains = [spice_number(instance(line)[3]["l"]) for line in body
             if line.lower().startswith("x") and line not in trap_lines and instance(line)[2] == "ind_q8"]
    if len(mains) != 2 or not math.isclose(*mains, rel_tol=1e-9):
        raise TrapError(f"expected two equal main inductors, found {mains}")

    values = []
    for _, inductor, capacitors in traps:
        lt = spice_number(instance(inductor)[3]["l"])
        ct = 0.0
        for line in capacitors:
            parameters = instance(line)[3]
            ct += mim_capacitance(
                float(parameters["w"]), float(parameters["l"]), int(parameters.get("m", 1)), cap
            )
        values.append((lt, ct))
    if not np.allclose(values[0], values[1], rtol=1e-9):
        raise TrapError("the two traps differ")
    return mains[0], *values[0]


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    match = re.fullmatch(r"([-+.\deE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r}")
    scale = 1e6 if match.group(2) == "meg" else suffixes.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def header(cap):
    files = ["parameters_fet_tt.spice", "parameters_res_nom.spice", f"parameters_cap_{cap}.spice",
             "models_global.spice", "models_capacitors.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    return lines + [f".include {kit_file(name)}" for name in files]


def deck(cases, subckts, cap):
    lines = [f"* lossy tank ac sweep, cap {cap}", *header(cap),
             f".include {ROOT / 'cells' / 'ind_q8.spice'}", f".include {CELL}", ""]
    for body in subckts:
        lines += body + [""]

    # the tank floats at dc, so every node gets a shunt
    lines.append(".option rshunt=1e12")
    vectors = []
    for index, (name, model, capacitance) in enumerate(cases):
        p, n = f"p{index}", f"n{index}"
        lines += [
            f"i{index} {n} {p} dc 0 ac 1",
            f"xtank{index} {p} {n} {model}",
            mim_line(f"xcp{index}", p, "0", capacitance),
            mim_line(f"xcn{index}", n, "0", capacitance),
        ]
        vectors.append((name, f"v({p})-v({n})"))
    lines += ["iq 0 q dc 0 ac 1", f"xq q 0 ind_q8 l={L_EFF * 1e9:g}n"]
    vectors.append(("ind_q8", "v(q)"))

    points = round((FREQUENCY_STOP - FREQUENCY_START) / FREQUENCY_STEP) + 1
    lets, names = [], []
    for index, (name, expression) in enumerate(vectors):
        lets += [f"let zr{index} = real({expression})", f"let zi{index} = imag({expression})"]
        names += [f"zr{index}", f"zi{index}"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"ac lin {points} {FREQUENCY_START:g} {FREQUENCY_STOP:g}",
        *lets,
        "wrdata tank_ac.txt " + " ".join(names),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", [name for name, _ in vectors]


def simulate(cases, subckts, cap, work):
    work.mkdir(parents=True, exist_ok=True)
    text, names = deck(cases, subckts, cap)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "tank_ac.spice").write_text(text)
    (work / "tank_ac.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "tank_ac.spice"], cwd=work, capture_output=True, text=True)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / "tank_ac.txt").is_file():
        raise RuntimeError(f"ngspice failed, see {work / 'ngspice.log'}")

    rows = (work / "tank_ac.txt").read_text().splitlines()
    columns = rows[0].split()
    data = np.loadtxt(rows[1:], ndmin=2)
    if data.shape[1] != len(columns) or columns[1:] != [f"z{part}{i}" for i in range(len(names)) for part in "ri"]:
        raise RuntimeError(f"unexpected columns in tank_ac.txt: {columns}")
    frequency = data[:, 0]
    impedance = {name: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, name in enumerate(names)}
    return frequency, impedance


def at(frequency, impedance, target):
    return complex(np.interp(target, frequency, impedance.real) + 1j * np.interp(target, frequency, impedance.imag))


def peaks(frequency, impedance):
    """Frequencies and magnitudes of the local maxima of |Z|, refined by a parabola."""
    magnitude = np.abs(impedance)
    found = []
    for i in np.flatnonzero((magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])) + 1:
        left, middle, right = magnitude[i - 1 : i + 2]
        offset = 0.5 * (left - right) / (left - 2 * middle + right)
        found.append((frequency[i] + offset * (frequency[1] - frequency[0]),
                      middle - 0.25 * (left - right) * offset))
    return found


def figures(frequency, impedance, label):
    found = peaks(frequency, impedance)
    if len(found) != 2:
        raise RuntimeError(f"{label}: {len(found)} peaks of |Z| between "
                           f"{FREQUENCY_START / 1e9:g} and {FREQUENCY_STOP / 1e9:g} GHz, expected 2")
    (first, first_z), (second, second_z) = found
    fundamental = abs(at(frequency, impedance, F0))
    return {
        "z_f0_ohm": fundamental,
        "z_f0_norm": fundamental / (2 * 2 * math.pi * F0 * L_EFF),
        "z3_ratio": abs(at(frequency, impedance, 3 * F0)) / fundamental,
        "f_peak1_mhz": first / 1e6,
        "f_peak2_mhz": second / 1e6,
        "z_peak1_ohm": first_z,
        "z3_ratio_at_peak1": abs(at(frequency, impedance, 3 * first)) / first_z,
        "peak_ratio": second / first,
        "loop2_gm_id": LOOP_GAIN / (CORE_CURRENT / 2 * fundamental),
    }


def emit(prefix, values, names):
    for name in names:
        value = values[name]
        print(f"{prefix}_{name} = {value:.5g}")


def main():
    parser = argparse.ArgumentParser(description="lossy ac sweep of the class-f3 tank")
    parser.add_argument("--cap", choices=("nom", "high", "low"), default="nom", help="mim corner")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "tank_ac")
    args = parser.parse_args()

    try:
        cell_text = CELL.read_text()
        l1, lt, ct = cell_values(cell_text)
        band_small = lossless_capacitance(F_HIGH, l1, lt, ct)
        band_large = lossless_capacitance(F_LOW, l1, lt, ct)

        baseline = baseline_netlist(cell_text).replace(".subckt vco_tank ", ".subckt vco_tank_baseline ")
        baseline = baseline.replace(".ends vco_tank", ".ends vco_tank_baseline")
        subckts = [[".subckt plain_tank TP TN", f"xlp TP CT ind_q8 l={L_EFF * 1e9:g}n",
                    f"xln TN CT ind_q8 l={L_EFF * 1e9:g}n", ".ends plain_tank"],
                   baseline.splitlines()]
        cases = [("plain", "plain_tank", C_MID), ("baseline", "vco_tank_baseline", C_MID)]
        for k in K_SWEEP:
            subckts.append(tank_subckt(f"tank_k{round(k * 100)}", k))
            cases.append((f"k{round(k * 100)}", f"tank_k{round(k * 100)}", C_MID))
        cases += [("cell_mid", "vco_tank", C_MID), ("cell_cmin", "vco_tank", C_MIN),
                  ("cell_cmax", "vco_tank", C_MAX), ("cell_band_top", "vco_tank", band_small),
                  ("cell_band_bottom", "vco_tank", band_large)]

        frequency, impedance = simulate(cases, subckts, args.cap, args.work)
        results = {name: figures(frequency, impedance[name], name) for name, _, _ in cases[2:]}
        single = {}
        for name in ("plain", "baseline"):
            found = peaks(frequency, impedance[name])
            if len(found) != 1:
                raise RuntimeError(f"{name}: {len(found)} peaks of |Z|, expected 1")
            single[name] = found[0]
    except (OSError, RuntimeError, TrapError, ValueError) as error:
        sys.exit(f"tank_ac: {error}")

    inductor = impedance["ind_q8"]
    for label, target in (("f0", F0), ("3f0", 3 * F0)):
        value = at(frequency, inductor, target)
        print(f"ind_q8_q_{label} = {value.imag / value.real:.4f}")
    normal = 2 * 2 * math.pi * F0 * L_EFF
    plain = abs(at(frequency, impedance["plain"], F0))
    print(f"plain_z_f0_ohm = {plain:.4g}")
    print(f"plain_z_f0_norm = {plain / normal:.4g}")
    print(f"plain_f_peak_mhz = {single['plain'][0] / 1e6:.5g}")

    # closed form against the deck, a check on mim sizing and netlisting
    if args.cap == "nom":
        worst = max(
            abs(results[f"k{round(k * 100)}"]["z_f0_ohm"] / abs(tank_impedance(F0, *trap_values(k), C_MID)) - 1)
            for k in K_SWEEP
        )
        print(f"formula_error_pct = {100 * worst:.3f}")

    for k in K_SWEEP:
        name = f"k{round(k * 100)}"
        values = trap_values(k)
        results[name]["c_ratio_band"] = lossless_capacitance(F_LOW, *values) / lossless_capacitance(F_HIGH, *values)
        emit(name, results[name], ("z_f0_ohm", "z_f0_norm", "z3_ratio", "f_peak1_mhz", "f_peak2_mhz",
                                   "loop2_gm_id", "c_ratio_band"))

    print(f"cell_trap_k = {1 / (2 * math.pi * math.sqrt(lt * ct)) / F0:.4f}")
    print(f"cell_l1_nh = {l1 * 1e9:.4f}")
    print(f"cell_lt_nh = {lt * 1e9:.4f}")
    print(f"cell_ct_pf = {ct * 1e12:.4f}")
    print(f"cell_c_band_top_pf = {band_small * 1e12:.4f}")
    print(f"cell_c_band_bottom_pf = {band_large * 1e12:.4f}")
    print(f"cell_c_ratio_band = {band_large / band_small:.4f}")
    for name in ("cell_mid", "cell_cmin", "cell_cmax", "cell_band_top", "cell_band_bottom"):
        emit(name, results[name], ("z_f0_ohm", "z3_ratio", "f_peak1_mhz", "f_peak2_mhz", "z_peak1_ohm",
                                   "z3_ratio_at_peak1", "peak_ratio"))

    frequency_baseline, z_baseline = single["baseline"]
    print(f"baseline_f_peak_mhz = {frequency_baseline / 1e6:.5g}")
    print(f"baseline_z_peak_ohm = {z_baseline:.4g}")
    print(f"baseline_lossless_mhz = {1 / (2 * math.pi * math.sqrt(l1 * C_MID)) / 1e6:.5g}")
    value = ind_q8_impedance(frequency_baseline, l1)
    print(f"baseline_ind_q = {value.imag / value.real:.4f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tank_ac_cpu_s = {children.ru_utime + children.ru_stime:.2f}")


if __name__ == "__main__":
    main()
