import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import tank_ac  # noqa: E402
import variants  # noqa: E402

FOLDER = ROOT / "build" / "ksweep"
POINTS = (1.3, 1.4, 1.5, 1.6)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TERMS = ("tail", "vref", "vtune")

# lc product a side at mid code (5.65 pf with 1.75 nh)
MID_LC = 5.65e-12 * tank_ac.L_EFF

# core netlist of every point, when not the cell's own
CORE = None


def point_cells(k, ct_scale=1.0, leff_scale=1.0):
    """Cells of one point. A larger L_eff takes its capacitance out of the fixed
    differential MIM, so the mid-code frequency stays where it was."""
    name = f"k{k:.3f}" + ("" if leff_scale == 1.0 else f"_l{leff_scale:.2f}")
    name += "" if ct_scale == 1.0 else f"_ct{ct_scale:.2f}"
    name += "_" + Path(CORE).stem if CORE else ""
    cells = variants.copy_cells(FOLDER / name / "cells")
    if CORE:
        (cells / "vco_core.spice").write_text(Path(CORE).read_text())
    l_eff = cell_l_eff()
    (cells / "vco_tank.spice").write_text(variants.tank_text(k, l_eff * leff_scale, ct_scale))
    if leff_scale != 1.0:
        core = (cells / "vco_core.spice").read_text()
        found = re.search(rf"^XCFIX TP TN {variants.MIM} w=([\d.]+) l=([\d.]+) m=1", core, re.M)
        if not found:
            raise variants.VariantError("no XCFIX line in vco_core")
        width, length = float(found.group(1)), float(found.group(2))
        fixed = tank_ac.mim_capacitance(width, length, 1) - MID_LC / l_eff * (1 - 1 / leff_scale) / 2
        area, bias = tank_ac.kit_mim()
        new_length = round(fixed / area / (width + bias) - bias, 2)
        variants.edit(cells, "vco_core", rf"^XCFIX TP TN {variants.MIM} w={width:g} l={length:g} m=1",
                      f"XCFIX TP TN {variants.MIM} w={width:g} l={new_length:g} m=1")
    return name, cells


def cell_l_eff():
    """L_eff of the committed tank: its main inductor plus the trap's at f0."""
    l1, lt, ct = tank_ac.cell_values(tank_ac.CELL.read_text())
    trap = (2 * math.pi * tank_ac.F0) ** 2 * lt * ct
    return l1 + lt / (1 - trap)


def measured(bench, corner, cells, out, extra=()):
    """Figures of one run, or an empty dict where the run fails (a dead point)."""
    try:
        return variants.simulate(bench, corner, cells, out, extra=extra)
    except variants.VariantError as error:
        log = Path(out) / "spec" / bench / corner / "command.log"
        reason = log.read_text().strip().splitlines()[-1] if log.is_file() else str(error)
        print(f"{cells}: {bench} at {corner} failed: {reason}", flush=True)
        dead = re.search(r"final swing ([-+.\deE]+) V peak", reason)
        return {"dead_swing_v": float(dead.group(1))} if dead else {}


def sweep_point(k, corners, leff_scale=1.0):
    name, cells = point_cells(k, leff_scale=leff_scale)
    relative = cells.relative_to(ROOT)
    out = FOLDER / name
    figures = {"k": k, "l_eff scale": leff_scale}
    probe = variants.simulate("tank_probe", "tt", relative, out / "tank_probe")
    for tank in ("class_f3", "baseline"):
        for figure in ("f_mhz", "k_tail_mhz_ma", "v1_v", "v3_v1", "triode_xmn1"):
            figures[f"{tank} {figure}"] = probe[f"{tank}_{figure}"]
        for term in TERMS:
            for offset in ("1m", "100k"):
                figures[f"{tank} {term} {offset}"] = probe[f"{tank}_{term}_{offset}_dbc"]
    nan = float("nan")
    figures["loop gain ss_cold"] = measured("core_dc", "ss_cold", relative, out / "core_dc").get("loop_gain_low", nan)
    for corner in corners:
        tuning = measured("tuning", corner, relative, out / f"tuning_{corner}")
        figures[f"coverage {corner}"] = tuning.get("cover_margin_mhz", nan)
        if corner == "ss_hot":
            # a dead code stops the bench, and its swing stands in for code 7's
            figures["code7 swing ss_hot"] = tuning.get("code7_swing_v", tuning.get("dead_swing_v", nan))
    return figures


def ct_spread(k, leff_scale=1.0):
    rows = []
    for scale in (0.9, 1.0, 1.1):
        name, cells = point_cells(k, scale, leff_scale)
        probe = variants.simulate("tank_probe", "tt", cells.relative_to(ROOT), FOLDER / name / "tank_probe",
                                  extra=["-D", "tanks=class_f3"])
        rows.append((scale, probe["class_f3_k_tail_mhz_ma"], probe["class_f3_f_mhz"], probe["class_f3_v3_v1"]))
        print(f"k {k:g}, ct x{scale:.2f}: k_tail {rows[-1][1]:.3f} MHz/mA, f {rows[-1][2]:.1f} MHz, "
              f"v3/v1 {rows[-1][3]:.4f}", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description="trap ratio sweep on the whole circuit")
    parser.add_argument("--points", type=float, nargs="+", default=list(POINTS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="coverage corners")
    parser.add_argument("--leff", type=float, nargs="+", default=[1.0], help="L_eff scale of each point")
    parser.add_argument("--spread", type=float, help="trap ratio at which Ct is moved by -10%% and +10%%")
    parser.add_argument("--core", help="vco_core netlist to use in place of the cell's")
    args = parser.parse_args()
    global CORE
    CORE = args.core
    scales = args.leff * len(args.points) if len(args.leff) == 1 else args.leff
    if len(scales) != len(args.points):
        sys.exit("give one L_eff scale, or one for each point")

    if args.spread:
        ct_spread(args.spread, scales[0])
        return

    table = []
    for k, scale in zip(args.points, scales):
        figures = sweep_point(k, args.corners, scale)
        table.append(figures)
        print(" ".join(f"{name}={value:.4g}" for name, value in figures.items()), flush=True)

    names = list(table[0])
    print()
    print("| " + " | ".join(names) + " |")
    print("|---" * len(names) + "|")
    for figures in table:
        print("| " + " | ".join(f"{figures[name]:.4g}" for name in names) + " |")


if __name__ == "__main__":
    main()
