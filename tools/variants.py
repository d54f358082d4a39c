import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tank_ac  # noqa: E402

STUDIES = "tools/studies.toml"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class VariantError(RuntimeError):
    pass


def copy_cells(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in (ROOT / "cells").glob("*.spice"):
        shutil.copy(path, folder / path.name)
    return folder


def edit(folder, cell, pattern, replacement, count=1):
    """Apply one regular-expression edit to a cell, which must match ``count`` times."""
    path = Path(folder) / f"{cell}.spice"
    text, found = re.subn(pattern, replacement, path.read_text(), flags=re.M)
    if found != count:
        raise VariantError(f"{cell}: {pattern!r} matched {found} times, {count} expected")
    path.write_text(text)


def tank_text(k, l_eff=tank_ac.L_EFF, ct_scale=1.0):
    """vco_tank with its trap at k f0 and the lossless peaks at f0 and 3 f0,
    its trap capacitance optionally moved by ``ct_scale``."""
    l1, lt, ct = tank_ac.trap_values(k, l_eff)
    count, side = tank_ac.mim_units(ct * ct_scale)
    lines = [f"* class-f3 tank, trap at {k:g} f0", "", ".subckt vco_tank TP TN"]
    for suffix, port in (("p", "TP"), ("n", "TN")):
        lines.append(f"xl1{suffix} {port} TRAP{suffix.upper()} ind_q8 l={l1 * 1e9:.4f}n")
    lines.append("")
    for suffix in "pn":
        node = f"TRAP{suffix.upper()}"
        lines += [f"xlt{suffix} {node} CT ind_q8 l={lt * 1e9:.4f}n",
                  f"xct{suffix} {node} CT {MIM} w={side:g} l={side:g} m={count}"]
    return "\n".join(lines + [".ends vco_tank", ""])


def simulate(bench, corner, cells, out, config=STUDIES, extra=()):
    """One bench at one corner on a cell folder. Returns the figures it printed."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-D", f"cells={cells}", "-j", "2",
               "--samples", "0", "--out", str(out), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 and "exited with" in result.stdout:
        raise VariantError(f"{bench} at {corner} on {cells} failed, see {out}/sim.log")
    folder = Path(out) / "spec" / bench / corner
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise VariantError(f"{bench} at {corner} on {cells} left no log, see {out}/sim.log")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z][\w.]*) = ([-+\d.eE]+|nan|inf)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise VariantError(f"{bench} at {corner} on {cells} printed no figures, see {logs[0]}")
    return figures
