import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 625e-12
MID_CODE = 4
STEP = PERIOD / 100

TANK = ("xdut.tp", "xdut.tn")
IBIAS = 500e-6
MODEL_CARD = "gadrect_vco_card"


def bits(code):
    if not 0 <= code <= 7:
        raise ValueError(f"bank code {code} outside 0 to 7")
    return [(code >> bit) & 1 for bit in (2, 1, 0)]


# A differential charge of 1.5 pC starts a short run near its final swing, the same
# way at every point, so that its settled window comes early.
KICK = "ikick xdut.tp xdut.tn pwl(0 0 10p 5m 310p 5m 320p 0)"

# the varactor model's first newton step on the extracted core can leave the range of cosh
# (seen at ss_hot); a start near vref on its gates and feed avoids it
NODESET = ".nodeset v(xdut.xcore.gp)=1 v(xdut.xcore.gn)=1 v(xdut.vref)=1"


def stimuli(vdd, code, vtune, noise=True, card=None):
    """The whole circuit with its bench stimuli, no analysis.

    Supply and bench current are DC, so the run starts from the operating
    point, and the seeded tank noise starts the oscillator. With ``card``,
    a model card file, the Verilog-A model stands in for the transistors.
    ``vdd`` and ``vtune`` are DC levels, or source values such as a pwl.
    """
    if card is None:
        lines = [f".include {ROOT / 'cells' / 'gadrect_vco.spice'}"]
        dut = "xdut vdd 0 ibias vtune b2 b1 b0 lop lon vlob gadrect_vco"
    else:
        lines = [f".include {card}"]
        dut = f"ndut vdd 0 ibias vtune b2 b1 b0 lop lon vlob {MODEL_CARD}"
    lines += [f".include {ROOT / 'benches' / 'mixer_lo_load.spice'}",
              f"vsupply supply 0 {_source(vdd)}", "rsupply supply vdd 0.2", f"ibias vdd ibias dc {IBIAS}"]
    for name, value in zip(("b2", "b1", "b0"), bits(code)):
        lines += [f"vbit_{name} bit_{name} 0 {_source(vdd, value)}", f"rbit_{name} bit_{name} {name} 1k"]
    lines += [f"vtune tune 0 {_source(vtune)}", "rtune tune vtune 1k", dut,
              f"vmixer mixer 0 {_source(vdd)}", "xmixer lop lon vlob mixer 0 mixer_lo_load"]
    if card is None:
        lines.append(NODESET)
    if noise and card is None:
        # tank loss noise, 4kT/88 ohm a side sampled every 25 ps
        lines += ["inoisep xdut.tp 0 dc 0 trrandom(2 25p 0 1.94u 0)",
                  "inoisen xdut.tn 0 dc 0 trrandom(2 25p 0 1.94u 0)"]
    return "\n".join(lines)


def _source(value, scale=1):
    if isinstance(value, str):
        return value if scale == 1 else "dc 0"
    return f"dc {value * scale}"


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
