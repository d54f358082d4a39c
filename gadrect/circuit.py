import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 625e-12
MID_CODE = 4
STEP = PERIOD / 100

TANK = ("xdut.tp", "xdut.tn")


def bits(code):
    if not 0 <= code <= 7:
        raise ValueError(f"bank code {code} outside 0 to 7")
    return [(code >> bit) & 1 for bit in (2, 1, 0)]


# the varactor model's first newton step on the extracted core can leave the range of cosh
# (seen at ss_hot); a start near vref on its gates and feed avoids it
NODESET = ".nodeset v(xdut.xcore.gp)=1 v(xdut.xcore.gn)=1 v(xdut.vref)=1"


def stimuli(vdd, code, vtune, noise=True):
    """The whole circuit with its bench stimuli, no analysis.

    Supply and bench current are DC, so the run starts from the operating
    point, and the seeded tank noise starts the oscillator.
    """
    lines = [f".include {ROOT / 'cells' / 'gadrect_vco.spice'}",
             f".include {ROOT / 'benches' / 'mixer_lo_load.spice'}",
             f"vsupply supply 0 dc {vdd}", "rsupply supply vdd 0.2", "ibias vdd ibias dc 500u"]
    for name, value in zip(("b2", "b1", "b0"), bits(code)):
        lines += [f"vbit_{name} bit_{name} 0 dc {vdd * value}", f"rbit_{name} bit_{name} {name} 1k"]
    lines += [f"vtune tune 0 dc {vtune}", "rtune tune vtune 1k",
              "xdut vdd 0 ibias vtune b2 b1 b0 lop lon vlob gadrect_vco",
              f"vmixer mixer 0 dc {vdd}", "xmixer lop lon vlob mixer 0 mixer_lo_load", NODESET]
    if noise:
        # tank loss noise, 4kT/88 ohm a side sampled every 25 ps
        lines += ["inoisep xdut.tp 0 dc 0 trrandom(2 25p 0 1.94u 0)",
                  "inoisen xdut.tn 0 dc 0 trrandom(2 25p 0 1.94u 0)"]
    return "\n".join(lines)


def signoff_header():
    """Model header and cell netlist of a signoff command bench, as include lines."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
    return f".include {header}\n.include {netlist}\n.options reltol=1e-4"


def corner():
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def cpu_seconds():
    """CPU time of this process and every simulation it has waited for."""
    import resource

    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total
