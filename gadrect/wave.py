import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names=None):
    """Load an ngspice ``wrdata`` file written with ``wr_singlescale`` and ``wr_vecnames``.

    Returns a dict of float arrays keyed by lower-case vector name, the scale
    (time or frequency) included. With ``names`` given, only the scale and
    those vectors are returned, and a missing one raises WaveformError.
    Only real vectors are read. Write with ``set numdgt=15``, because the
    default six digits quantise time to about 100 fs at 200 ns.
    """
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no header line (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated vector names {header} (set wr_singlescale)")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header without data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)

    data = np.array(rows)
    scale = data[:, 0]
    if len(scale) > 1 and np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: scale {header[0]} does not increase")
    waves = {name: data[:, column] for column, name in enumerate(header)}

    if names is None:
        return waves
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in waves]
    if missing:
        raise WaveformError(f"{path}: no vector {missing} among {header}")
    return {name: waves[name] for name in [header[0], *wanted]}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
