import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gadrect.netlist import merge_varactors  # noqa: E402

FOLDER = ROOT / "build" / "fold"
CONFIG = ROOT / "signoff" / "gadrect_vco.toml"
FINGERS = 96


def folded_cells(folder=FOLDER):
    """Every cell schematic into ``folder``, the varactor fingers of the core folded into one instance a side."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted((ROOT / "cells").glob("*.spice")):
        text = path.read_text()
        if path.stem == "vco_core":
            text, merged = merge_varactors(text)
            if merged != FINGERS:
                raise SystemExit(f"{merged} varactor fingers folded in {path}, {FINGERS} expected")
        (folder / path.name).write_text(text)


def scratch_config(folder=FOLDER):
    """The sign-off configuration on the folded schematics: no drawn cell, the library from ``folder``."""
    text = CONFIG.read_text()
    text, cells = re.subn(r"(?ms)^(#[^\n]*\n)*\[\[cell\]\]\n.*?\n\n", "", text)
    if cells != 1:
        raise SystemExit(f"{cells} [[cell]] blocks in {CONFIG}, one expected")
    text, libraries = re.subn(r'(?m)^schematic = "cells/\{cell\}\.spice"$',
                              f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"', text)
    if libraries != 1:
        raise SystemExit(f"no library schematic line in {CONFIG}")
    (folder / "gadrect_vco.toml").write_text(text)


if __name__ == "__main__":
    folded_cells()
    scratch_config()
