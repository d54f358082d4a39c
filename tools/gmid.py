#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadrect.gmid import CORNERS, DEVICES, TABLE_DIR, TableError, load, lookup, table_path  # noqa: E402

WIDTH = 10.0
LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
MIN_LENGTH = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}
VGS_STEP = 0.01
VGS_MAX = 1.8
SUMMARY_GM_ID = (5, 8, 12, 16)

# kit section and temperature of each corner
CORNER_SETTINGS = {"tt": ("tt", 27), "ss_cold": ("ss", -40)}

OPERATING_POINT = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


def supplies(device):
    # the tail may sit in triode, so the NMOS also get a low VDS
    return (0.6, 0.2) if device.startswith("nfet") else (0.6,)


def lengths(device):
    shortest = MIN_LENGTH[device]
    return tuple(sorted({shortest, *(length for length in LENGTHS if length >= shortest)}))


def vector(device, index, name):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{name}]"


def deck(device, corner, pdk_root):
    section, temp = CORNER_SETTINGS[corner]
    sign = -1 if device.startswith("pfet") else 1
    lines = [
        f"* gm/id sweep of {device} at {corner}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        f".temp {temp}",
        "vg g 0 0",
    ]
    saves = []
    index = 0
    for vds_index, vds in enumerate(supplies(device)):
        lines.append(f"vd{vds_index} d{vds_index} 0 {sign * vds}")
        for length in lengths(device):
            index += 1
            junction = f"ad={WIDTH * 0.29:g} as={WIDTH * 0.29:g} pd={2 * (WIDTH + 0.29):g} ps={2 * (WIDTH + 0.29):g}"
            lines.append(
                f"xm{index} d{vds_index} g 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} {junction}"
            )
            saves += [vector(device, index, name) for name in OPERATING_POINT]

    lines += [".save " + " ".join(saves[i : i + 7]) for i in range(0, len(saves), 7)]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
        "wrdata sweep.txt " + " ".join(saves),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(device, corner, work, pdk_root):
    folder = work / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "sweep.spice").write_text(deck(device, corner, pdk_root))
    (folder / "sweep.txt").unlink(missing_ok=True)
    result = subprocess.run(
        ["ngspice", "-b", "sweep.spice"], cwd=folder, capture_output=True, text=True
    )
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sweep.txt").is_file():
        raise RuntimeError(f"{device} {corner}: ngspice failed, see {folder / 'ngspice.log'}")
    return folder / "sweep.txt"


def read_sweep(path):
    text = path.read_text().splitlines()
    header = text[0].split()
    data = np.loadtxt(text[1:], ndmin=2)
    if data.shape[1] != len(header):
        raise RuntimeError(f"{path}: {data.shape[1]} columns, header has {len(header)}")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def tabulate(device, corner, sweep_file):
    columns = read_sweep(sweep_file)
    vgs = np.abs(columns[next(iter(columns))])
    shape = (len(supplies(device)), len(lengths(device)), vgs.size)
    table = {name: np.zeros(shape) for name in ("id_w", "gm_id", "gm", "gds", "cgg_w", "ft")}

    index = 0
    for vds_index in range(shape[0]):
        for length_index, length in enumerate(lengths(device)):
            index += 1
            point = {}
            for name in OPERATING_POINT:
                key = vector(device, index, name).lower()
                if key not in columns:
                    raise RuntimeError(f"{sweep_file}: vector {key} missing")
                point[name] = np.abs(columns[key])
            if not np.any(point["gm"]) or not np.any(point["cgg"]):
                raise RuntimeError(f"{sweep_file}: {device} L={length} reads all zero, check vector names")

            # op gm must match the slope of the drain current
            # compared only from moderate inversion down, because the op gm leaves out
            # the kit's source and drain resistance, which takes up to 10% at high VGS
            # and 5% at gm/ID 4, L 0.15 um and VDS 0.2 V
            slope = np.gradient(point["id"], vgs)
            gm_id = point["gm"] / np.maximum(point["id"], 1e-18)
            middle = (gm_id > 4) & (gm_id < 25) & (point["id"] > 1e-8)
            middle[[0, -1]] = False
            error = np.max(np.abs(slope[middle] / point["gm"][middle] - 1))
            if error > 0.08:
                raise RuntimeError(f"{device} L={length}: gm differs from dID/dVGS by {error:.1%}")

            # cgg of the model is intrinsic only, overlaps come on top
            cgg = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
            current = np.maximum(point["id"], 1e-18)
            cell = (vds_index, length_index)
            table["id_w"][cell] = current / WIDTH
            table["gm_id"][cell] = point["gm"] / current
            table["gm"][cell] = point["gm"]
            table["gds"][cell] = point["gds"]
            table["cgg_w"][cell] = cgg / WIDTH
            table["ft"][cell] = point["gm"] / (2 * np.pi * cgg)

    # drop the VGS = 0 row, where ID is leakage and gm/ID is noise
    keep = vgs > VGS_STEP / 2
    for name in table:
        table[name] = table[name][..., keep]
    _, temp = CORNER_SETTINGS[corner]
    return dict(
        table,
        vgs=vgs[keep],
        lengths=np.array(lengths(device)),
        vds=np.array(supplies(device)),
        w_um=np.array(WIDTH),
        temp=np.array(float(temp)),
    )


def build(directory, work, pdk_root):
    directory.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]

    def one(job):
        device, corner = job
        start = time.monotonic()
        sweep_file = run(device, corner, work, pdk_root)
        table = tabulate(device, corner, sweep_file)
        np.savez(table_path(device, corner, directory), **table)
        return device, corner, time.monotonic() - start

    # two ngspice sessions at most, the cores are shared
    with ThreadPoolExecutor(max_workers=2) as pool:
        for device, corner, seconds in pool.map(one, jobs):
            print(f"{device}_{corner}_wall_s = {seconds:.1f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"gmid_cpu_s = {children.ru_utime + children.ru_stime:.1f}")


def summary(directory):
    for device in DEVICES:
        for corner in CORNERS:
            load(device, corner, directory)

    heading = "device          corner   L_um " + "".join(f"  gmid={value:<3d}" for value in SUMMARY_GM_ID)
    print("current density ID/W in uA/um at VDS 0.6 V")
    print(heading)
    for device in DEVICES:
        for corner in CORNERS:
            for length in lengths(device):
                cells = []
                for gm_id in SUMMARY_GM_ID:
                    try:
                        cells.append(f"{lookup(device, length, corner, gm_id, directory=directory) * 1e6:10.3f}")
                    except ValueError:
                        cells.append(f"{'-':>10s}")
                print(f"{device:15s} {corner:8s} {length:4.2f} " + "".join(cells))


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the core's MOS flavours")
    parser.add_argument("--summary", action="store_true", help="print current density at a few gm/ID")
    parser.add_argument("--build", action="store_true", help="run the sweeps (default without --summary)")
    parser.add_argument("--out", type=Path, default=TABLE_DIR)
    parser.add_argument("--work", type=Path, default=None)
    args = parser.parse_args()

    if args.build or not args.summary:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            sys.exit("PDK_ROOT is not set")
        try:
            build(args.out, args.work or args.out / "work", pdk_root)
        except RuntimeError as error:
            sys.exit(f"gmid: {error}")
    if args.summary:
        try:
            summary(args.out)
        except TableError as error:
            sys.exit(f"gmid: {error}")


if __name__ == "__main__":
    main()
