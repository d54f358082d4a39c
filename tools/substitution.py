import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import tank_ac  # noqa: E402
import variants  # noqa: E402

FOLDER = ROOT / "build" / "substitution"
COLUMNS = ("f_mhz", "v1_v", "v3_v1", "k_tail_mhz_ma", "itail_ohm", "k_vtune_pct_v", "k_vref_pct_v",
           "triode_xmn1", "triode_xmp1", "triode_xmtail", "tail_min_v", "tail_mean_v")


def varactor_as_mim(folder, capacitance):
    count, side = tank_ac.mim_units(capacitance)
    for side_name in "PN":
        variants.edit(folder, "vco_core",
                      rf"^XVAR{side_name} G{side_name} VTUNE VSS sky130_fd_pr__cap_var_lvt .*$",
                      f"XVAR{side_name} G{side_name} VTUNE {variants.MIM} w={side:g} l={side:g} m={count}")


def gates_to_ground(folder, _):
    for side_name in "PN":
        variants.edit(folder, "vco_core", rf"^XRG{side_name} VREF G{side_name} VSS", f"XRG{side_name} VSS G{side_name} VSS")


def tail_capacitor(units):
    def change(folder, _):
        replacement = "" if units == 0 else rf"\g<1>m={units}"
        variants.edit(folder, "vco_core", r"^(XCTAIL TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 )m=2.*$",
                      replacement)
    return change


def pair_half(folder, _):
    for name in ("XMN1", "XMN2"):
        variants.edit(folder, "vco_core", rf"^({name} .*) w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=176 ps=176(.*)$",
                      r"\1 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=88 ps=88\2")
    for name in ("XMP1", "XMP2"):
        variants.edit(folder, "vco_core", rf"^({name} .*) w=300 l=0.35 nf=60 ad=43.5 as=43.5 pd=330 ps=330(.*)$",
                      r"\1 w=150 l=0.35 nf=30 ad=21.75 as=21.75 pd=165 ps=165\2")


CASES = {
    "reference": None,
    "varactor_mim": varactor_as_mim,
    "varactor_gate_0v": gates_to_ground,
    "tail_cap_8pf": tail_capacitor(8),
    "tail_cap_none": tail_capacitor(0),
    "pair_half": pair_half,
}


def main():
    parser = argparse.ArgumentParser(description="third-harmonic and tail substitution runs at tt, mid code")
    parser.add_argument("cases", nargs="*", default=list(CASES))
    args = parser.parse_args()
    unknown = set(args.cases) - set(CASES)
    if unknown:
        sys.exit(f"unknown cases {sorted(unknown)}, known: {', '.join(CASES)}")

    reference = variants.copy_cells(FOLDER / "cells_reference")
    capacitance = variants.simulate("varactor_cv", "tt", reference, FOLDER / "varactor_cv")["c_pf"] * 1e-12
    print(f"varactor at its mid-code bias: {capacitance * 1e12:.3f} pF a side")

    results = {}
    for case in args.cases:
        cells = variants.copy_cells(FOLDER / f"cells_{case}") if CASES[case] else reference
        if CASES[case]:
            CASES[case](cells, capacitance)
        tanks = "class_f3 baseline" if case == "reference" else "class_f3"
        figures = variants.simulate("tank_probe", "tt", cells.relative_to(ROOT), FOLDER / case,
                                    extra=["-D", f"tanks={tanks}"])
        results[case] = figures
        for tank in tanks.split():
            row = " ".join(f"{name} {figures[f'{tank}_{name}']:.4g}" for name in COLUMNS)
            print(f"{case} {tank}: {row}", flush=True)

    print()
    print("| case | tank | " + " | ".join(COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 2) + "|")
    for case, figures in results.items():
        for tank in ("class_f3", "baseline"):
            if f"{tank}_f_mhz" in figures:
                print(f"| {case} | {tank} | " + " | ".join(f"{figures[f'{tank}_{name}']:.4g}" for name in COLUMNS) + " |")


if __name__ == "__main__":
    main()
