from functools import lru_cache
from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parent.parent / "build" / "gmid"
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss_cold")
COLUMNS = ("vgs", "id_w", "gm_id", "gm", "gds", "cgg_w", "ft")


class TableError(LookupError):
    pass


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


def table_path(device, corner, directory=None):
    return Path(directory or TABLE_DIR) / f"{short_name(device)}_{corner}.npz"


@lru_cache(maxsize=None)
def _load(path):
    if not path.is_file():
        raise TableError(f"{path}: no table, run tools/gmid.py first")
    with np.load(path) as data:
        return {key: data[key] for key in data.files}


def load(device, corner, directory=None):
    """Table of one device at one corner.

    Arrays of shape (VDS, L, VGS): id_w (A/um), gm_id (1/V), gm and gds (S,
    for the tabulated width w_um), cgg_w (F/um, overlaps included) and ft (Hz).
    VGS, VDS and ID are magnitudes, so a PMOS reads like an NMOS.
    """
    return _load(table_path(device, corner, directory).resolve())


def curve(device, L, corner, vds=0.6, directory=None):
    table = load(device, corner, directory)
    lengths = table["lengths"]
    supplies = table["vds"]
    length_index = np.flatnonzero(np.isclose(lengths, L, rtol=0, atol=1e-6))
    vds_index = np.flatnonzero(np.isclose(supplies, vds, rtol=0, atol=1e-6))
    if length_index.size != 1:
        raise TableError(f"{device} {corner}: L = {L} um not tabulated (have {lengths.tolist()})")
    if vds_index.size != 1:
        raise TableError(f"{device} {corner}: VDS = {vds} V not tabulated (have {supplies.tolist()})")
    return {
        name: (table[name] if name == "vgs" else table[name][vds_index[0], length_index[0]])
        for name in COLUMNS
    }


def lookup(device, L, corner, gm_id, vds=0.6, quantity="id_w", directory=None):
    """Current density ID/W in A/um at the given gm/ID (or another column).

    Only the upper branch is used, from the highest VGS down to where gm/ID
    stops rising. Weak inversion is left out because some models have a
    kink there (the PMOS at short L), where one gm/ID has several currents.
    A gm/ID outside the branch raises ValueError rather than extrapolating.
    """
    data = curve(device, L, corner, vds, directory)
    rising = np.diff(data["gm_id"][::-1]) > 0
    count = rising.size if rising.all() else int(np.argmin(rising))
    branch = slice(data["gm_id"].size - 1 - count, None)
    x = data["gm_id"][branch][::-1]

    values = np.atleast_1d(np.asarray(gm_id, dtype=float))
    if np.any(values < x[0]) or np.any(values > x[-1]):
        raise ValueError(
            f"{device} L={L} {corner}: gm/ID {values.tolist()} outside {x[0]:.2f} to {x[-1]:.2f}"
        )

    # interpolate in log for the exponential columns
    y = data[quantity][branch][::-1]
    logarithmic = quantity in ("id_w", "gm", "gds", "ft")
    if logarithmic:
        result = np.exp(np.interp(values, x, np.log(y)))
    else:
        result = np.interp(values, x, y)
    return float(result[0]) if np.ndim(gm_id) == 0 else result
