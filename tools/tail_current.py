import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import variants  # noqa: E402

FOLDER = ROOT / "build" / "tail_current"
MERGED = ROOT / "build" / "extracted" / "vco_core_merged.spice"
# the reference has 12 fingers and the tail two devices of FINGERS, so the
# tail carries 500 ua times 2 FINGERS / 12
FINGERS = 60
POINTS = (42, 48, 54, 60)
RUNS = (("core_dc", "ss_cold"), ("tuning", "ss_hot"), ("tuning", "ff_cold"))


def point_cells(fingers):
    """Cells with the extracted core, its two tail devices at ``fingers`` each."""
    cells = variants.copy_cells(FOLDER / f"tail{fingers}" / "cells")
    text = MERGED.read_text()
    scale = fingers / FINGERS

    def scaled(match):
        words = []
        for word in match[2].split():
            key, _, value = word.partition("=")
            if key in ("w", "ad", "as", "pd", "ps"):
                word = f"{key}={float(value) * scale:.6g}"
            elif key == "nf":
                word = f"nf={fingers}"
            words.append(word)
        return match[1] + " ".join(words)

    text, found = re.subn(r"(?im)^(xmtail_\d\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\s+)(.*)$", scaled, text)
    if found != 2:
        raise SystemExit(f"{found} tail devices in {MERGED}, two expected")
    (cells / "vco_core.spice").write_text(text)
    return cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fingers", type=int, nargs="*", default=POINTS)
    args = parser.parse_args()
    if not MERGED.is_file():
        raise SystemExit(f"{MERGED} is missing: run make extracted")

    for fingers in args.fingers:
        cells = point_cells(fingers)
        figures = []
        for bench, corner in RUNS:
            out = FOLDER / f"tail{fingers}" / f"{bench}_{corner}"
            try:
                found = variants.simulate(bench, corner, cells.relative_to(ROOT), out)
            except variants.VariantError as error:
                figures.append(f"{bench} {corner} failed ({error})")
                continue
            if bench == "core_dc":
                figures.append(f"loop gain {found['loop_gain_low']:.3f} at {found['core_ma_low']:.2f} mA")
            else:
                figures.append(f"{corner} coverage {found['cover_margin_mhz']:.2f} MHz, "
                               f"code-7 swing {found['code7_swing_v']:.3f} V")
        print(f"tail {500e-6 * 2 * fingers / 12 * 1e3:.2f} mA ({fingers} fingers a device): " + ", ".join(figures),
              flush=True)


if __name__ == "__main__":
    main()
