import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD = 1 / 1.6e9


def load(relative, name):
    """A script of the project (a bench, a layout tool) as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def grid(stop, seed, per_cycle):
    """Uneven time steps as a transient gives, never coarser than period/per_cycle."""
    rng = np.random.default_rng(seed)
    steps = PERIOD / per_cycle * rng.uniform(0.2, 1.0, int(2 * stop / PERIOD * per_cycle))
    time = np.cumsum(steps)
    return time[time < stop]


def case(name):
    """Text of the deck ``name`` under tests/cases."""
    return (CASES / f"{name}.cir").read_text()
