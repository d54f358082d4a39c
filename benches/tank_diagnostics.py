import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import harmonics, measure, netlist  # noqa: E402

CYCLES = 50

# pair devices on the tp side and the tail, by model and nets inside vco_core, as drain, gate
# and source at the top level
ROLES = {
    "xmn1": (netlist.Role("sky130_fd_pr__nfet_01v8_lvt", "tp", "tail", "tn"), ("xdut.tp", "xdut.tn", "xdut.xcore.tail")),
    "xmp1": (netlist.Role("sky130_fd_pr__pfet_01v8_lvt", "tp", "vdd", "tn"), ("xdut.tp", "xdut.tn", "vdd")),
    "xmtail": (netlist.Role("sky130_fd_pr__nfet_01v8", "tail", "vss", "tail_gate"), ("xdut.xcore.tail", "xdut.xcore.tail_gate", "0")),
}


def devices(cells=None, names=tuple(ROLES)):
    """{device: (drain, gate, source, model instance)} of ``names``, one finger each, named as in ``cells``.

    Without ``cells`` the schematic's names are assumed, and a core that
    lacks them skips the triode part.
    """
    roles = {name: ROLES[name] for name in names}
    if cells is None:
        return {name: nodes + (f"xdut.xcore.{name}.m{role.model}",) for name, (role, nodes) in roles.items()}
    found = netlist.find(cells, "vco_core", {name: role for name, (role, _) in roles.items()})
    return {name: nodes + (f"xdut.xcore.{found[name][0].name.lower()}.m{role.model}",)
            for name, (role, nodes) in roles.items()}


def vectors(cells=None):
    """Vectors a transient must save for ``report``, in ngspice syntax."""
    names = ["v(xdut.tp)", "v(xdut.tn)", "v(xdut.xcore.tail)", "v(vdd)", "v(xdut.xcore.tail_gate)"]
    for _, _, _, model in devices(cells).values():
        names += [f"@m.{model}[vdsat]", f"@m.{model}[vth]"]
    return names


def report(time, read, label, cells=None, names=tuple(ROLES)):
    """Print V3/V1 of the tank and the triode share of each device of ``names``.

    ``read`` returns a waveform by bare name (node, or model[parameter]), so
    the same code serves raw files and wrdata tables. A device whose
    parameters were not saved skips the triode part.
    """
    tank = read("xdut.tp") - read("xdut.tn")
    ratio = harmonics.third_harmonic_ratio(time, tank, "rise", CYCLES)
    amplitude = harmonics.harmonic_amplitudes(time, tank, "rise", CYCLES, (1,))[1]
    edges = measure.crossings(time, tank, "rise")
    window = (edges[-1 - CYCLES], edges[-1])
    tail = read("xdut.xcore.tail")
    inside = (time >= window[0]) & (time <= window[1])
    figures = {"v1_v": amplitude, "v3_v1": ratio, "tail_min_v": float(tail[inside].min()),
               "tail_mean_v": float(tail[inside].mean())}
    for device, (drain, gate, source, model) in devices(cells, names).items():
        try:
            vdsat, vth = read(f"{model}[vdsat]"), read(f"{model}[vth]")
        except KeyError:
            print(f"{label}: {device} parameters not saved, triode share skipped")
            continue
        source_wave = 0.0 * time if source == "0" else read(source)
        vds = read(drain) - source_wave
        vgs = read(gate) - source_wave
        figures[f"triode_{device}"] = harmonics.triode_fraction(time, vds, vdsat, vgs, vth, window)
    print(f"{label}: " + ", ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    return figures
