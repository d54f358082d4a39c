from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, keyed by lower-case name.

    Node voltages are keyed by the bare node name (v(x.n) becomes x.n).
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(_bare(parts[1].lower()))
                continue
            listing = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            listing = True

    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path}: complex plot")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")

    if points < 1:
        raise RawError(f"{path}: no points")
    start = marker + len(b"Binary:\n")
    expected = count * points
    if len(blob) - start < 8 * expected:
        raise RawError(f"{path}: {(len(blob) - start) // 8} values, {expected} expected")
    data = np.frombuffer(blob, dtype="<f8", count=expected, offset=start)
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: non-finite value")
    return {name: data[:, column] for column, name in enumerate(names)}


def _bare(name):
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name
