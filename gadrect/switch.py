import numpy as np

from gadrect.measure import MeasurementError, crossings

OFFSET = 0.015
CYCLES = 10
SAMPLES_PER_CYCLE = 100

# The runs must drive the gates alike: at the switches' overdrive of about 0.15 V,
# 5 mV of gate moves an on figure by about 3%.
GATE_SHIFT = 0.005

# mixer switch: gate, drain, source node, and the run that moves its probe
SWITCHES = {
    1: ("lop", "xmixer.d1", "xmixer.rfp", "lop"),
    2: ("lon", "xmixer.d2", "xmixer.rfp", "lon"),
    3: ("lon", "xmixer.d3", "xmixer.rfn", "lon"),
    4: ("lop", "xmixer.d4", "xmixer.rfn", "lop"),
}


def vectors():
    """Vectors that each of the three runs must save, in ngspice's names."""
    names = ["v(lop)", "v(lon)", "v(xmixer.rfp)", "v(xmixer.rfn)"]
    for switch, (_, drain, _, _) in SWITCHES.items():
        names += [f"v({drain})", f"i(v.xmixer.vprobe{switch})", f"i(v.xmixer.vsense{switch})"]
    return names


def alters(run):
    """Control lines that turn the base run into the run moving the ``run`` pair."""
    return [f"alter @v.xmixer.vprobe{switch}[dc] = {-OFFSET}"
            for switch, (_, _, _, moves) in SWITCHES.items() if moves == run]


def extremes(time, gate, edges):
    """Indices of the gate's highest and lowest sample in each cycle between consecutive ``edges``."""
    time, gate = np.asarray(time, dtype=float), np.asarray(gate, dtype=float)
    tops, bottoms = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((time >= begin) & (time < end))
        if inside.size == 0:
            raise MeasurementError(f"no sample from {begin:.6g} s to {end:.6g} s")
        tops.append(inside[np.argmax(gate[inside])])
        bottoms.append(inside[np.argmin(gate[inside])])
    return np.array(tops), np.array(bottoms)


def resistance(time, gate, vds, current, edges):
    """On- and off-resistance of one switch in each cycle between consecutive ``edges``.

    ``vds`` and ``current`` are the differences of its drain-source voltage
    and channel current between two runs that differ only in its probe
    offset, at the instants ``time``. The on figure is read at the gate's
    highest sample of each cycle and the off figure at its lowest, where the
    gate stands still. An on figure of the wrong sign means the difference
    is lost in the residue, and it is returned as inf so that it fails.

    A residue of about 1 nA of either sign is left in the difference, so an
    off figure above about 10 Mohm gives only its order of magnitude.
    """
    vds, current = np.asarray(vds, dtype=float), np.asarray(current, dtype=float)
    tops, bottoms = extremes(time, gate, edges)
    if np.any(current[tops] == 0) or np.any(current[bottoms] == 0):
        raise MeasurementError("the two runs carry the same switch current: the probe offset did not move")
    on = vds[tops] / current[tops]
    on[on < 0] = np.inf
    return on, np.abs(vds[bottoms] / current[bottoms])


def mixer_switches(base, moved, cycles=CYCLES):
    """Largest on-resistance and smallest off-resistance of the four mixer switches.

    ``base`` is the run with every probe at +OFFSET and ``moved`` maps "lop"
    and "lon" to the runs with that pair at -OFFSET, each a dict of the
    vectors() and "time". The runs are resampled on a common grid of
    SAMPLES_PER_CYCLE a cycle over their last ``cycles`` LO cycles, because
    their time points differ. Returns (on, off, gate_shift), gate_shift
    being the largest difference between a moved run's gate and the base
    run's at the sampled instants, which must stay below GATE_SHIFT.
    """
    edges = crossings(base["time"], base["v(lop)"] - base["v(lon)"], "rise")
    if len(edges) < cycles + 1:
        raise MeasurementError(f"{len(edges)} lo crossings, {cycles} whole cycles asked")
    edges = edges[-1 - cycles:]
    grid = np.linspace(edges[0], edges[-1], cycles * SAMPLES_PER_CYCLE, endpoint=False)

    def sample(run, name):
        return np.interp(grid, run["time"], run[name])

    def channel(run, switch, drain, source):
        vds = sample(run, f"v({drain})") - sample(run, f"v({source})")
        current = (sample(run, f"i(v.xmixer.vprobe{switch})") - sample(run, f"i(v.xmixer.vsense{switch})")) / 2
        return vds, current

    on, off, gate_shift = 0.0, np.inf, 0.0
    for switch, (gate, drain, source, moves) in SWITCHES.items():
        vds, current = channel(base, switch, drain, source)
        vds_moved, current_moved = channel(moved[moves], switch, drain, source)
        level = sample(base, f"v({gate})")
        switch_on, switch_off = resistance(grid, level, vds - vds_moved, current - current_moved, edges)
        on, off = max(on, switch_on.max()), min(off, switch_off.min())
        sampled = np.concatenate(extremes(grid, level, edges))
        shift = np.abs(sample(moved[moves], f"v({gate})") - level)[sampled]
        gate_shift = max(gate_shift, shift.max())
    if gate_shift > GATE_SHIFT:
        raise MeasurementError(f"the runs' gates differ by {1e3 * gate_shift:.2f} mV at the sampled instants")
    return float(on), float(off), float(gate_shift)
