#!/usr/bin/env python3
"""Layout of vco_core on sky130A, drawn from the sizes in cells/vco_core.spice."""

import argparse
import json
import math
import os
import pathlib
import re
import sys

import gdstk

from wires import Kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size, cut space, least enclosure by either metal, enclosure on the other axis
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.03, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.055, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.065, 0.085),
    "via3": ("met3", "met4", 0.20, 0.20, 0.065, 0.09),
    "via4": ("met4", "met5", 0.80, 0.80, 0.31, 0.31),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
        return None
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def cut_array(cell, layer, x0, y0, x1, y1, size, space, margin=0.0):
    """Cuts centred in a box, as many as fit; returns their count. margin is one value or (x, y)."""
    margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)
    x0, y0, x1, y1 = x0 + margin_x, y0 + margin_y, x1 - margin_x, y1 - margin_y
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        return 0
    pitch = size + space
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = snap(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
    bottom = snap(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def grid_cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Cuts on one grid for the whole layout, so that arrays that overlap share their cuts."""
    pitch = size + space
    count = 0
    for column in range(math.ceil(x0 / pitch - 1e-6), math.floor((x1 - size) / pitch + 1e-6) + 1):
        for row in range(math.ceil(y0 / pitch - 1e-6), math.floor((y1 - size) / pitch + 1e-6) + 1):
            rect(cell, layer, column * pitch, row * pitch, column * pitch + size, row * pitch + size)
            count += 1
    return count


def grid_count(box, name):
    """The cuts that via() puts in a box, without drawing them."""
    lower, upper, size, space, least, other = CUTS[name]
    margin = (least, other) if box[2] - box[0] < box[3] - box[1] else (other, least)
    pitch = size + space
    x0, y0, x1, y1 = box[0] + margin[0], box[1] + margin[1], box[2] - margin[0], box[3] - margin[1]
    columns = math.floor((x1 - size) / pitch + 1e-6) - math.ceil(x0 / pitch - 1e-6) + 1
    rows = math.floor((y1 - size) / pitch + 1e-6) - math.ceil(y0 / pitch - 1e-6) + 1
    return max(columns, 0) * max(rows, 0)


def via(cell, name, x0, y0, x1, y1):
    """One via array between two metals over a box that both metals cover; returns the cut count."""
    lower, upper, size, space, least, other = CUTS[name]
    margin = (least, other) if x1 - x0 < y1 - y0 else (other, least)
    rect(cell, lower, x0, y0, x1, y1)
    rect(cell, upper, x0, y0, x1, y1)
    if name in ("via2", "via3", "via4"):
        count = grid_cuts(cell, name, x0 + margin[0], y0 + margin[1], x1 - margin[0], y1 - margin[1], size, space)
        if not count:
            count = cut_array(cell, name, x0, y0, x1, y1, size, space, margin)
    else:
        count = cut_array(cell, name, x0, y0, x1, y1, size, space, margin)
    if not count:
        raise ValueError(f"no {name} fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    return count


def stack(cell, bottom, top, x0, y0, x1, y1):
    """Metal and cuts from one metal up to another over the same box; returns the cut counts."""
    counts = {}
    names = {("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3", ("met4", "met5"): "via4",
             ("li", "met1"): "mcon"}
    for lower, upper in zip(METALS[METALS.index(bottom):METALS.index(top)], METALS[METALS.index(bottom) + 1:METALS.index(top) + 1]):
        counts[names[lower, upper]] = via(cell, names[lower, upper], x0, y0, x1, y1)
    return counts


def label(cell, metal, text, x, y, box=None):
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))
    if box:
        pin_layer, pin_type = PIN[metal]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=pin_layer, datatype=pin_type))


# sheet and contact resistance from the kit's Magic technology file (ngspice extraction style)

def tech_resistance(path=None):
    path = pathlib.Path(path or os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"))
    text = path.read_text()
    style = text[text.index("style ngspice"):]
    sheet, contact = {}, {}
    for match in re.finditer(r"^\s*resist\s+\((all)?(m[1-5]|li)\)?/\w+\s+(\d+)", style, re.M):
        sheet.setdefault({"li": "li"}.get(match[2], "met" + match[2][1:]), int(match[3]) / 1000)
    for match in re.finditer(r"^\s*contact\s+([\w,]+)\s+(\d+)", style, re.M):
        for name in match[1].split(","):
            contact.setdefault(name, int(match[2]) / 1000)
    names = {"mcon": "mcon", "via1": "m2c", "via2": "m3c", "via3": "via3", "via4": "via4", "ndc": "ndc", "pdc": "pdc"}
    missing = [name for name in ("met1", "met2", "met3", "met4", "met5") if name not in sheet]
    missing += [name for name, key in names.items() if key not in contact]
    if missing:
        raise SystemExit(f"{path} gives no resistance for {', '.join(missing)}")
    return sheet, {name: contact[key] for name, key in names.items()}


# circuit

def parse_spice(path, subckt="vco_core"):
    """Devices of one subcircuit: name, nets, model and parameters."""
    lines, devices, inside = [], [], False
    for raw in pathlib.Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    for text in lines:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            ports = words[2:]
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices.append({"name": words[0], "nets": plain[:-1], "model": plain[-1].lower(),
                        "values": {key: float(value) for key, value in values.items()}})
    if not devices:
        raise SystemExit(f"no devices of {subckt} in {path}")
    return fold_repeats(devices)


def fold_repeats(devices):
    """Repeated instances NAME_0, NAME_1, ... become one device NAME, drawn as one array.

    A MOS adds its widths, fingers and diffusions, anything else its count in m.
    """
    folded, groups = [], {}
    for device in devices:
        base = re.sub(r"_\d+$", "", device["name"])
        if base == device["name"]:
            folded.append(device)
            continue
        if base not in groups:
            groups[base] = dict(device, name=base, values=dict(device["values"]))
            folded.append(groups[base])
            continue
        group = groups[base]
        if group["nets"] != device["nets"] or group["model"] != device["model"]:
            raise SystemExit(f"{device['name']} differs from the other instances of {base}")
        summed = ("w", "nf", "ad", "as", "pd", "ps") if "fet" in device["model"] else ("m",)
        for key in summed:
            group["values"][key] = group["values"].get(key, 1.0) + device["values"].get(key, 1.0)
    return folded

def netlist_line(device):
    values = " ".join(f"{key}={value:g}" for key, value in device["values"].items())
    return f"{device['name']} {' '.join(device['nets'])} {device['model']} {values}"


# devices

SD = 0.33          # source or drain strip between gates
GATE_EXTENSION = 0.13
BAR_GAP = 0.34     # diff to a gate bar, so that unjoined gates keep 0.21 of poly space
BAR = 0.33


def row_width(fingers, length):
    return (fingers + 1) * SD + fingers * length


def contacted_strip(cell, left, y0, height):
    """A column of licon, li and mcon over diffusion or tap from y0, centred; returns its met1 box."""
    count = int((height - 0.12 - 0.17) / 0.34) + 1
    span = (count - 1) * 0.34 + 0.17
    bottom_cut = y0 + (height - span) / 2
    for row in range(count):
        rect(cell, "licon", left, bottom_cut + row * 0.34, left + 0.17, bottom_cut + row * 0.34 + 0.17)
    li = (left, bottom_cut - 0.08, left + 0.17, bottom_cut + span + 0.08)
    rect(cell, "li", *li)
    mcon_count = int((li[3] - li[1] - 0.17) / 0.36) + 1
    mcon_span = (mcon_count - 1) * 0.36 + 0.17
    mcon_bottom = li[1] + (li[3] - li[1] - mcon_span) / 2
    for row in range(mcon_count):
        rect(cell, "mcon", left, mcon_bottom + row * 0.36, left + 0.17, mcon_bottom + row * 0.36 + 0.17)
    return rect(cell, "met1", left - 0.06, mcon_bottom - 0.06, left + 0.23, mcon_bottom + mcon_span + 0.06)


def mos_row(cell, x0, y0, flavor, finger_width, length, strips, gates, top=None, bottom=None, dummies=True):
    """A row of fingers on one diffusion. strips holds the net of each source or drain strip,
    gates the net of each finger; gates of the net top (bottom) join in a bar above (below).
    Returns terminal boxes on met1: {net: [box, ...]} and the row's extent."""
    fingers = len(gates)
    assert len(strips) == fingers + 1
    x0, y0 = snap(x0), snap(y0)    # an off-grid origin would round the implant inside 0.125
    pitch = SD + length
    width = (fingers + 1) * SD + fingers * length
    y1 = y0 + finger_width
    terminals = {}
    rect(cell, "diff", x0, y0, x0 + width, y1)
    implant = "psdm" if flavor.startswith("p") else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    if flavor.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x0 + width + 0.18, y1 + 0.18)

    # source and drain strips
    for index, net in enumerate(strips):
        metal = contacted_strip(cell, x0 + index * pitch + (SD - 0.17) / 2, y0, finger_width)
        terminals.setdefault(net, []).append(metal)

    # gates and their bars
    bars = {}
    for index, net in enumerate(gates):
        gate_left = x0 + SD + index * pitch
        low = y0 - GATE_EXTENSION
        high = y1 + GATE_EXTENSION
        if net == top:
            high = y1 + BAR_GAP + BAR
            bars.setdefault("top", []).append(gate_left)
        if net == bottom:
            low = y0 - BAR_GAP - BAR
            bars.setdefault("bottom", []).append(gate_left)
        rect(cell, "poly", gate_left, low, gate_left + length, high)
    for side, lefts in bars.items():
        net = top if side == "top" else bottom
        bar_bottom = y1 + BAR_GAP if side == "top" else y0 - BAR_GAP - BAR
        left, right = min(lefts), max(lefts) + length
        if right - left < 0.33:
            grow = (0.33 - (right - left)) / 2
            left, right = left - grow, right + grow
        rect(cell, "poly", left, bar_bottom, right, bar_bottom + BAR)
        count = cut_array(cell, "licon", left, bar_bottom, right, bar_bottom + BAR, 0.17, 0.17, 0.08)
        assert count
        rect(cell, "npc", left - 0.02, bar_bottom - 0.02, right + 0.02, bar_bottom + BAR + 0.02)
        rect(cell, "li", left, bar_bottom, right, bar_bottom + BAR)
        mcons = cut_array(cell, "mcon", left, bar_bottom, right, bar_bottom + BAR, 0.17, 0.19, 0.08)
        terminals[side + "_cuts"] = (count, mcons)
        metal = rect(cell, "met1", left, bar_bottom + 0.02, right, bar_bottom + BAR - 0.02)

        # a strip on the bar's own net (a diode) joins the bar on met1
        for strip in terminals.get(net, []):
            if left <= strip[0] and strip[2] <= right:
                if side == "top":
                    rect(cell, "met1", strip[0], strip[3] - 0.1, strip[2], metal[1] + 0.1)
                else:
                    rect(cell, "met1", strip[0], metal[3] - 0.1, strip[2], strip[1] + 0.1)
        terminals[side] = metal

    # dummy poly at both ends of the row
    if dummies:
        for left in (x0 - 0.2 - length, x0 + width + 0.2):
            rect(cell, "poly", left, y0 - GATE_EXTENSION, left + length, y1 + GATE_EXTENSION)
    return terminals, (x0, y0, x0 + width, y1)


def tap_strip(cell, x0, y0, x1, y1, kind):
    """A contacted tap (kind p in the substrate, n inside an nwell) with its met1; returns the met1 box."""
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cut_array(cell, "licon", x0, y0, x1, y1, 0.17, 0.17, 0.12)
    rect(cell, "li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    cut_array(cell, "mcon", x0, y0, x1, y1, 0.17, 0.19, 0.12)
    return rect(cell, "met1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


def mim(cell, x0, y0, width, length):
    """cap_mim_m3_1 with capm at (x0, y0); returns the top plate on met4, the bottom plate on met3
    and the via3 count of the top plate."""
    rect(cell, "capm", x0, y0, x0 + width, y0 + length)
    bottom = rect(cell, "met3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2)
    top = rect(cell, "met4", x0 + 0.2, y0 + 0.2, x0 + width - 0.2, y0 + length - 0.2)
    cuts = cut_array(cell, "via3", *top, 0.2, 0.2, 0.1)
    return top, bottom, cuts


SHORTEST_RESISTOR = 0.51    # Magic trims 0.08 of each head from the body, leaving 0.35


def res_high_po(cell, x0, y0, width, length):
    """res_high_po along y from (x0, y0); returns the met1 boxes of both heads."""
    if length < SHORTEST_RESISTOR:
        print(f"warning: res_high_po {width} x {length} is drawn {SHORTEST_RESISTOR} long, the shortest that "
              "passes P+poly.1a", file=sys.stderr)
        length = SHORTEST_RESISTOR
    head = 2.08
    total = length + 2 * head
    rect(cell, "poly", x0, y0, x0 + width, y0 + total)
    rect(cell, "polyres", x0, y0 + head, x0 + width, y0 + head + length)
    grow = max(0.29, (1.27 - width) / 2 + 0.01)
    rect(cell, "rpm", x0 - grow, y0 - 0.2, x0 + width + grow, y0 + total + 0.2)
    rect(cell, "psdm", x0 - grow, y0 - 0.2, x0 + width + grow, y0 + total + 0.2)
    rect(cell, "npc", x0 - 0.095, y0 - 0.095, x0 + width + 0.095, y0 + total + 0.095)
    heads = []
    centre = x0 + width / 2
    for base in (y0, y0 + head + length - 0.08):
        cut_bottom = y0 + 0.08 if base == y0 else y0 + head + length
        slot_bottom = cut_bottom
        slots = max(1, int((width - 0.16 - 0.19) / 0.5) + 1)
        slot_pitch = (width - 0.16 - 0.19) / (slots - 1) if slots > 1 else 0
        for slot in range(slots):
            left = x0 + 0.08 + slot * slot_pitch if slots > 1 else centre - 0.095
            rect(cell, "licon", left, slot_bottom, left + 0.19, slot_bottom + 2.0)
        li = (x0, base, x0 + width, base + 2.16)
        if base == y0:
            li = (x0, y0, x0 + width, y0 + 2.16)
        rect(cell, "li", *li)
        half = max(width / 2 - 0.05, 0.145)
        columns = max(1, int((2 * half - 0.06 - 0.17) / 0.36) + 1)
        inner = (centre - half + 0.03, li[1] + 0.1, centre + half - 0.03, li[3] - 0.1)
        count = cut_array(cell, "mcon", *inner, 0.17, 0.19)
        assert count, "no mcon fits a resistor head"
        heads.append(rect(cell, "met1", centre - half, li[1] + 0.03, centre + half, li[3] - 0.03))
    return heads


def varactor(cell, x0, y0, width, length, fingers):
    """cap_var_lvt fingers along x, each poly length wide and width long over one n tap.
    Returns met1 boxes: {'gate': [...], 'well': [...]} and the nwell box."""
    strip = 0.68
    pitch = length + strip
    total = fingers * pitch + strip
    tap_y0, tap_y1 = y0, y0 + width
    rect(cell, "tap", x0, tap_y0, x0 + total, tap_y1)
    rect(cell, "nsdm", x0 - 0.125, tap_y0 - 0.125, x0 + total + 0.125, tap_y1 + 0.125)
    terminals = {"gate": [], "well": []}
    for index in range(fingers + 1):
        terminals["well"].append(contacted_strip(cell, x0 + index * pitch + (strip - 0.17) / 2, tap_y0, width))

    # poly fingers, contacted at both ends
    for index in range(fingers):
        left = x0 + strip + index * pitch
        rect(cell, "poly", left, tap_y0 - 0.44, left + length, tap_y1 + 0.44)
    for bar in ((x0 + strip, tap_y0 - 0.44, x0 + total - strip, tap_y0 - 0.11),
                (x0 + strip, tap_y1 + 0.11, x0 + total - strip, tap_y1 + 0.44)):
        rect(cell, "poly", *bar)
        cut_array(cell, "licon", *bar, 0.17, 0.17, 0.08)
        rect(cell, "npc", bar[0] - 0.02, bar[1] - 0.02, bar[2] + 0.02, bar[3] + 0.02)
        rect(cell, "li", *bar)
        cut_array(cell, "mcon", *bar, 0.17, 0.19, 0.08)
        terminals["gate"].append(rect(cell, "met1", bar[0], bar[1] + 0.02, bar[2], bar[3] - 0.02))
    well = rect(cell, "nwell", x0 - 0.18, tap_y0 - 0.59, x0 + total + 0.18, tap_y1 + 0.59)
    return terminals, well


def flavor(device):
    return device["model"].split("__")[-1]


def find(devices, name):
    for device in devices:
        if device["name"].lower() == name.lower():
            return device
    raise SystemExit(f"{name} is missing from cells/vco_core.spice")


def finger_width(device):
    values = device["values"]
    return values["w"] / values.get("nf", 1)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def draw_varactor(cell, device, x0, y0):
    """One varactor with its gate on met3 (both bars joined) and its well on a met2 strap."""
    values = device["values"]
    fingers = int(values.get("vm", 1) * values.get("m", 1))
    terminals, well = varactor(cell, x0, y0, values["w"], values["l"], fingers)
    bars = terminals["gate"]
    left = bars[0][0]
    pads = [(left, bars[0][1] - 0.4, left + 1.0, bars[0][3]), (left, bars[1][1], left + 1.0, bars[1][3] + 0.4)]
    for pad in pads:
        stack(cell, "met1", "met3", *pad)
    gate = rect(cell, "met3", left, pads[0][1], left + 1.0, pads[1][3])
    wells = terminals["well"]
    strap = rect(cell, "met2", wells[0][0], y0 + values["w"] / 2 - 1.0, wells[-1][2], y0 + values["w"] / 2 + 1.0)
    for metal in wells:
        via(cell, "via1", metal[0], strap[1], metal[2], strap[3])
    return {"gate": gate, "well": strap, "nwell": well}


def draw_bank_unit(cell, capacitor_p, capacitor_n, switch, x0, y0):
    """Bank bit: a MIM a side with the switch between their bottom plates."""
    values = switch["values"]
    fingers = int(values.get("nf", 1))
    width = finger_width(switch)
    drain_p, gate, drain_n = switch["nets"][:3]
    strips = [drain_p if index % 2 == 0 else drain_n for index in range(fingers + 1)]
    side = capacitor_p["values"]["w"]
    units = int(capacitor_p["values"].get("m", 1))
    switch_x = x0 + side + 3.0
    switch_y = y0 + 2.0
    terminals, extent = mos_row(cell, switch_x, switch_y, "nfet", width, values["l"], strips,
                                [gate] * fingers, top=gate)
    half = (extent[3] - extent[1]) / 2
    straps = {}
    for net, low, high in ((drain_p, extent[1] + half + 0.2, extent[3] - 0.2), (drain_n, extent[1] + 0.2, extent[1] + half - 0.2)):
        straps[net] = (low, high)
        rect(cell, "met2", extent[0], low, extent[2], high)
        for metal in terminals[net]:
            via(cell, "via1", metal[0], low, metal[2], high)
    row_right = extent[2]
    plates = {}
    for net, plate_x in ((drain_p, x0), (drain_n, row_right + 3.0)):
        tops, bottoms = [], []
        for unit in range(units):
            top, bottom, _ = mim(cell, plate_x, y0 + unit * (side + 2.0), side, side)
            tops.append(top)
            bottoms.append(bottom)
        plates[net] = (tops, bottoms)
        low, high = straps[net]
        tab_x0 = plate_x + side + 0.2 if net == drain_p else plate_x - 0.2 - 1.0
        tab = (tab_x0, low, tab_x0 + 1.0, high)
        via(cell, "via2", *tab)
        if net == drain_p:
            rect(cell, "met2", tab[0], low, switch_x + 0.2, high)
        else:
            rect(cell, "met2", row_right - 0.2, low, tab[2], high)
        rect(cell, "met3", tab[0] - (0.2 if net == drain_n else 0), low, tab[2] + (0.2 if net == drain_p else 0), high)
    tap = tap_strip(cell, switch_x, switch_y - 1.5, row_right, switch_y - 0.9, "p")
    return {"plates": plates, "gate": [terminals["top"]], "tap": tap, "extent": extent}


def switch_parts(switch):
    """Finger counts of the rows that a bank switch is drawn in: one row if its count is odd, else
    two rows of odd counts side by side, so that both drains get the same number of strips."""
    fingers = int(switch["values"].get("nf", 1))
    if fingers % 2:
        return [fingers]
    half = fingers // 2
    return [half, half] if half % 2 else [half - 1, half + 1]


SWITCH_GAP = 1.0    # between the diffusions of a split switch, room for both rows' dummy poly


def switch_length(switch):
    parts = switch_parts(switch)
    return sum(row_width(part, switch["values"]["l"]) for part in parts) + SWITCH_GAP * (len(parts) - 1)


def switch_row(cell, x0, y0, switch):
    """A bank switch with its drains alternating along each row, the gate bars joined on met1."""
    drain_p, gate, drain_n = switch["nets"][:3]
    width, length = finger_width(switch), switch["values"]["l"]
    terminals, left, bars = {}, x0, []
    for part in switch_parts(switch):
        strips = [drain_p if index % 2 == 0 else drain_n for index in range(part + 1)]
        found, extent = mos_row(cell, left, y0, "nfet", width, length, strips, [gate] * part, top=gate)
        for net in (drain_p, drain_n):
            terminals.setdefault(net, []).extend(found[net])
        bars.append(found["top"])
        left = extent[2] + SWITCH_GAP
    bar = rect(cell, "met1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    terminals["top"] = bar
    return terminals, (x0, y0, bars[-1][2], y0 + width)


def write_unit(out, name, ports, devices, draw):
    library = gdstk.Library(name="vco_core_units", unit=1e-6, precision=5e-9)
    cell = library.new_cell(name)
    labels = draw(cell)
    for net, (metal, box) in labels.items():
        label(cell, metal, net, *centre(box), box)
    library.write_gds(out / f"{name}.gds")
    lines = [f".subckt {name} {' '.join(ports)}"] + [netlist_line(device) for device in devices] + [f".ends {name}"]
    (out / f"{name}.spice").write_text("\n".join(lines) + "\n")


def units(devices, out):
    """The varactor and one bank bit alone, to check that extraction finds each drawn device."""
    out.mkdir(parents=True, exist_ok=True)
    varactor_device = find(devices, "XVARP")

    def draw_varactor_unit(cell):
        drawn = draw_varactor(cell, varactor_device, 0, 0)
        well = drawn["nwell"]
        tap = tap_strip(cell, well[0], well[1] - 1.7, well[2], well[1] - 1.1, "p")
        gate, tune, ground = varactor_device["nets"]
        return {gate: ("met3", drawn["gate"]), tune: ("met2", drawn["well"]), ground: ("met1", tap)}

    gate, tune, ground = varactor_device["nets"]
    write_unit(out, "varactor_unit", [gate, tune, ground], [varactor_device], draw_varactor_unit)

    capacitor_p, capacitor_n, switch = (find(devices, name) for name in ("XCB0P", "XCB0N", "XMS0"))

    def draw_bank(cell):
        drawn = draw_bank_unit(cell, capacitor_p, capacitor_n, switch, 0, 0)
        plates = drawn["plates"]
        tank_p, tank_n = capacitor_p["nets"][0], capacitor_n["nets"][0]
        return {tank_p: ("met4", plates[switch["nets"][0]][0][0]), tank_n: ("met4", plates[switch["nets"][2]][0][0]),
                switch["nets"][1]: ("met1", drawn["gate"][0]), switch["nets"][3]: ("met1", drawn["tap"])}

    ports = [capacitor_p["nets"][0], capacitor_n["nets"][0], switch["nets"][1], switch["nets"][3]]
    write_unit(out, "bank_unit", ports, [capacitor_p, capacitor_n, switch], draw_bank)



RAIL_WIDTH = 2.0
RAIL_PITCH = 3.0
TRACK = 0.48        # met2 track of a routing channel, tall enough for via2
TRACK_PITCH = 0.8
LINK = 0.6          # met3 link between the channels of one net
LINK_PITCH = 1.2
DEVICE_GAP = 1.0
RESISTOR_MARGIN = 0.5   # a side, so that neighbouring resistors keep rpm spacing
WELL_GAP = 2.5      # between groups of another body, room for nwell spacing
MIM_SPACE = 2.0     # between MIM plates in a column, so every unit sees the same neighbours
TAB = 1.5           # bottom plate reach towards the centre, holding its via2
OUTER = 3.0         # strip beside each column MIM for the via4 of its top plate
VARACTOR_ROW = 12   # fingers a row, so that the row and its gate resistor stay inside the rails


class Core:
    """The drawn core: devices in slices stacked along y about the tank's axis x = 0, bias rails
    on met3 at both sides, a MIM column a side under the tank trunk on met5."""

    def __init__(self, devices):
        self.devices = devices
        self.library = gdstk.Library(name="vco_core", unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell("vco_core")
        self.ports = self.port_names()
        self.y = 0.0
        self.labels = []
        self.kit = Kit()
        self.tree = []
        self.taps = {-1: [], +1: []}
        self.attached = {}
        self.mims = []
        self.drain_strips = []
        self.drain_bands = []

        widths = [self.tail_width(), self.pair_width("XMN1"), self.pair_width("XMP1")]
        for bit in self.bits():
            widths.append(switch_length(find(devices, f"XMS{bit}")))
        self.half = max(widths) / 2 + 6.0
        # bit pins on met3 at the right of the bank, one line a bit, so that each gate divider and
        # inverter reaches the bit that the schematic names
        self.bit_lines = {}
        for index, bit in enumerate(sorted(self.bits(), reverse=True)):
            x0 = self.half - 3.2 + index * 0.9
            self.bit_lines[self.ports[f"B{bit}"]] = (x0, x0 + 0.5)
        rails = [self.ports[name] for name in ("VTUNE", "VREF", "VDD", "VSS")]
        self.rails = {}
        for index, net in enumerate(rails):
            inner = self.half + 1.0 + index * RAIL_PITCH
            self.rails[net] = {+1: (inner, inner + RAIL_WIDTH), -1: (-inner - RAIL_WIDTH, -inner)}
        # met3 lines inside the rails: the reference and the filtered tail gate beside the tail, the
        # varactor bias up the left and the gate bypass enable up the right, each of the last two
        # with a short partner on the other side under the varactors
        tail, reference = find(devices, "XMTAIL"), find(devices, "XMREF")
        tail_edge = self.tail_width() / 2
        var_bias, enable = find(devices, "XRGP")["nets"][0], find(devices, "XMSGP")["nets"][1]
        outer, inner = (self.half - 0.5, self.half + 0.1), (self.half - 1.7, self.half - 1.1)
        self.lines = {reference["nets"][1]: {-1: (-tail_edge - 1.6, -tail_edge - 0.6)},
                      tail["nets"][1]: {+1: (tail_edge + 0.6, tail_edge + 1.6)},
                      var_bias: {-1: (-outer[1], -outer[0]), +1: inner},
                      enable: {-1: (-inner[1], -inner[0]), +1: outer}}
        self.line_bottom = {}
        column_inner = self.half + 1.0 + len(rails) * RAIL_PITCH + 2.0
        mims = [device for device in devices if "cap_mim" in device["model"]]
        self.column_width = TAB + 0.2 + max(min(d["values"]["w"], d["values"]["l"]) for d in mims) + 0.8 + OUTER
        self.columns = {+1: (column_inner, column_inner + self.column_width),
                        -1: (-column_inner - self.column_width, -column_inner)}
        self.column_y = {+1: 0.0, -1: 0.0}

    # names

    def port_names(self):
        text = pathlib.Path(ROOT / "cells" / "vco_core.spice").read_text()
        ports = re.search(r"^\.subckt\s+vco_core\s+(.*)$", text, re.M | re.I)[1].split()
        names = ["TP", "TN", "VDD", "VSS", "IBIAS", "VTUNE", "B2", "B1", "B0", "NBIAS", "VREF"]
        return dict(zip(names, ports))

    def bits(self):
        return sorted(int(d["name"][3:]) for d in self.devices if re.fullmatch(r"XMS\d+", d["name"], re.I))

    def tail_width(self):
        tail, reference = find(self.devices, "XMTAIL"), find(self.devices, "XMREF")
        rows = self.tail_rows()
        fingers = (int(tail["values"]["nf"]) + int(reference["values"]["nf"])) // rows
        return row_width(fingers, tail["values"]["l"])

    def tail_rows(self):
        tail, reference = find(self.devices, "XMTAIL"), find(self.devices, "XMREF")
        for rows in (6, 4, 8, 3, 2, 1):
            if int(tail["values"]["nf"]) % (4 * rows) == 0 and int(reference["values"]["nf"]) % (2 * rows) == 0:
                return rows
        raise SystemExit("no row count splits the tail mirror into whole finger pairs")

    def pair_width(self, name):
        device = find(self.devices, name)
        return row_width(int(device["values"]["nf"]), device["values"]["l"])

    # wiring helpers

    def rail(self, net, side, y0, y1, x_from):
        """met2 from x_from to the rail or line of net on that side, with via2 on it."""
        x0, x1 = self.rails[net][side] if net in self.rails else self.lines[net][side]
        rect(self.cell, "met2", min(x_from, x0), y0, max(x_from, x1), y1)
        via(self.cell, "via2", x0, y0, x1, y1)

    def rail_met1(self, net, side, y0, y1, x_from):
        x0, x1 = self.rails[net][side] if net in self.rails else self.lines[net][side]
        rect(self.cell, "met1", min(x_from, x0), y0, max(x_from, x1), y1)
        stack(self.cell, "met1", "met3", x0, y0, x1, y1)

    def trunk_via(self, box):
        """via4 from a met4 plate of the tank up to its trunk; a thin strap gets a taller pad."""
        middle, half = (box[1] + box[3]) / 2, max((box[3] - box[1]) / 2, 1.3)
        rect(self.cell, "met4", box[0], middle - half, box[2], middle + half)
        return via(self.cell, "via4", box[0] + 0.1, middle - half + 0.05, box[2] - 0.1, middle + half - 0.05)

    def column_mim(self, side, width, length):
        """A MIM in a side column, its capm at the outer side so that the bottom plate reaches
        inwards over TAB; returns top plate, bottom plate and the tab."""
        x0, x1 = self.columns[side]
        y = self.column_y[side] + 0.2
        if side < 0:
            capm_x = x1 - TAB - 0.2 - width
            tab = (x1 - TAB, y + 0.2, x1, y + length - 0.2)
            outer = (x0, y + 0.2, capm_x - 0.6, y + length - 0.2)
        else:
            capm_x = x0 + TAB + 0.2
            tab = (x0, y + 0.2, x0 + TAB, y + length - 0.2)
            outer = (capm_x + width + 0.6, y + 0.2, x1, y + length - 0.2)
        top, bottom, self.plate_cuts = mim(self.cell, capm_x, y, width, length)
        # the top plate reaches the outer strip, where via4 may land clear of the MIM's own via3
        top = rect(self.cell, "met4", min(top[0], outer[0]), top[1], max(top[2], outer[2]), top[3])
        self.outer_strip = outer
        rect(self.cell, "met3", *tab)
        rect(self.cell, "met3", min(tab[0], bottom[0]), tab[1], max(tab[2], bottom[2]), tab[3])
        self.column_y[side] = y + length + 0.2 + MIM_SPACE - 0.2
        return top, bottom, tab

    def level(self):
        """Bring both columns and the centre to one y."""
        top = max(self.y, self.column_y[-1], self.column_y[+1])
        self.y = self.column_y[-1] = self.column_y[+1] = top

    # tank path tree

    def prefix(self, side):
        return self.ports["TP" if side < 0 else "TN"].lower()

    def wire(self, side, group, a, b, layer, width=None, length=None, count=1):
        """One resistor of a side's tank tree, from node a (nearer the pin) to node b."""
        if count < 1:
            raise SystemExit(f"{group}: no {layer} between {a} and {b}")
        self.tree.append({"name": f"R{b}_{layer}", "a": a, "b": b, "layer": layer, "width": width,
                          "length": length, "count": int(count), "side": side, "group": group})

    def tap(self, side, y, node):
        self.taps[side].append((y, node))

    def record_mim(self, side, group, top, node):
        """via4 from the outer strip to the trunk, the top plate across to the MIM's middle, and its via3."""
        cuts = self.trunk_via(self.outer_strip)
        trunk = f"{self.prefix(side)}_trunk_{node.split('_', 1)[1]}"
        self.tap(side, centre(self.outer_strip)[1], trunk)
        self.wire(side, group, trunk, f"{node}_m4", "via4", count=cuts)
        self.wire(side, group, f"{node}_m4", f"{node}_plate", "met4", top[3] - top[1], (top[2] - top[0]) / 2 / 3)
        self.wire(side, group, f"{node}_plate", node, "via3", count=self.plate_cuts)

    def strips(self, side, group, above, node, finger_width, strips, flavor):
        """Drain or source strips from their met1 down to the diffusion: met1, mcon, li and licon."""
        licons = int((finger_width - 0.12 - 0.17) / 0.34) + 1
        mcons = int((licons - 1) * 0.34 / 0.36) + 1
        self.wire(side, group, above, f"{node}_strip", "met1", 0.29, finger_width / 3, strips)
        self.wire(side, group, f"{node}_strip", f"{node}_li", "mcon", count=mcons * strips)
        # li joins each licon to the mcon beside it, half a pitch away at most
        self.wire(side, group, f"{node}_li", f"{node}_licon", "li", 0.17, 0.09, licons * strips)
        self.wire(side, group, f"{node}_licon", node, "pdiff" if flavor.startswith("p") else "ndiff", count=licons * strips)

    # pair

    def pair(self, name_a, name_b, flavor, tail_x=None):
        a, b = find(self.devices, name_a), find(self.devices, name_b)
        drain_a, gate_a, source = a["nets"][:3]
        drain_b, gate_b = b["nets"][:2]
        body = a["nets"][3]
        fingers = int(a["values"]["nf"])
        width, length = finger_width(a), a["values"]["l"]
        slots = fingers // 4
        pattern = (["A", "B", "B", "A"] * slots)[:2 * slots]
        rows = [pattern, ["B" if slot == "A" else "A" for slot in pattern]]
        row_length = row_width(4 * slots, length)
        x0 = -row_length / 2
        n_well = flavor.startswith("p")
        tap_kind = "n" if n_well else "p"
        kind = "pmos" if n_well else "nmos"
        pitch = width + 2 * (BAR_GAP + BAR) + 0.6
        base = self.y + 1.6
        taps = [base - 1.6, base + 2 * pitch + 0.3]
        counts = {net: {"via1": 0, "via2": 0, "via3": 0, "strips": 0, "band": 0.0} for net in (drain_a, drain_b)}
        bar_cuts = {gate_a: [0, 0, 0], gate_b: [0, 0, 0]}
        blocks = {}
        for index, pattern_row in enumerate(rows):
            y0 = base + BAR_GAP + BAR + index * pitch
            strips, gates = [source], []
            for slot in pattern_row:
                drain, gate = (drain_a, gate_a) if slot == "A" else (drain_b, gate_b)
                strips += [drain, source]
                gates += [gate, gate]
            terminals, extent = mos_row(self.cell, x0, y0, flavor, width, length, strips, gates, top=gate_b, bottom=gate_a)
            band = (width - 0.2 - 2 * 0.4) / 3
            bands = {drain_a: (y0 + 0.1, y0 + 0.1 + band), source: (y0 + 0.5 + band, y0 + 0.5 + 2 * band),
                     drain_b: (y0 + 0.9 + 2 * band, y0 + 0.9 + 3 * band)}
            for net, (low, high) in bands.items():
                rect(self.cell, "met2", x0, low, x0 + row_length, high)
                cuts = 0
                for strip in terminals[net]:
                    cuts += via(self.cell, "via1", strip[0], low, strip[2], high)
                if net == source:
                    if tail_x:
                        for side in (-1, +1):
                            rect(self.cell, "met2", min(side * tail_x[0], x0), low, max(side * tail_x[1], x0 + row_length), high)
                            lo, hi = sorted((side * tail_x[0], side * tail_x[1]))
                            via(self.cell, "via2", lo, low, hi, high)
                    else:
                        for side in (-1, +1):
                            self.rail(net, side, low, high, x0 if side < 0 else x0 + row_length)
                    continue
                stacked = stack(self.cell, "met2", "met4", x0 + 0.3, low, x0 + row_length - 0.3, high)
                side = -1 if net == drain_a else +1
                edge = x0 if side < 0 else x0 + row_length
                # one met4 block a side, from the rows to the trunk, over both rows' height; the band's
                # met4 reaches into it over the whole stack, so that every strip has its own path up
                block = (self.columns[side][0] if side < 0 else edge + 0.5, base,
                         edge - 0.5 if side < 0 else self.columns[side][1], base + 2 * pitch)
                rect(self.cell, "met4", *block)
                rect(self.cell, "met4", min(block[0], x0 + 0.3), low, max(block[2], x0 + row_length - 0.3), high)
                blocks[side] = (block, edge)
                self.drain_bands.append({"net": net, "box": (x0 + 0.3, low, x0 + row_length - 0.3, high),
                                         "strips": [tuple(strip) for strip in terminals[net]]})
                self.drain_strips += [{"net": net, "box": tuple(strip)} for strip in terminals[net]]
                counts[net]["via1"] += cuts
                counts[net]["via2"] += stacked["via2"]
                counts[net]["via3"] += stacked["via3"]
                counts[net]["strips"] += len(terminals[net])
                counts[net]["band"] += high - low

            # gate bars to their tank band beside the row
            for side_name, net in (("top", gate_b), ("bottom", gate_a)):
                bar = terminals[side_name]
                side = -1 if net == drain_a else +1
                pad_x = (x0 - 1.6, x0 - 0.6) if side < 0 else (x0 + row_length + 0.6, x0 + row_length + 1.6)
                pad = (pad_x[0], bar[1] - 0.25, pad_x[1], bar[3] + 0.25)
                rect(self.cell, "met1", min(bar[0], pad[0]), bar[1], max(bar[2], pad[2]), bar[3])
                stack(self.cell, "met1", "met4", *pad)
                low, high = bands[net]
                rect(self.cell, "met4", pad[0], min(pad[1], low), pad[2], max(pad[3], high))
                licons, mcons = terminals[side_name + "_cuts"]
                ties = sum(1 for strip in terminals[net] if bar[0] <= strip[0] and strip[2] <= bar[2])
                bar_cuts[net] = [bar_cuts[net][0] + licons, bar_cuts[net][1] + mcons, bar_cuts[net][2] + ties]

        # a closed tap ring round both rows: the body taps below and above, joined at both ends
        ring = (x0 - 2.6, taps[0], x0 + row_length + 2.6, taps[1] + 0.8)
        for y in taps:
            self.body_tap(ring[0], ring[2] - ring[0], y, tap_kind, body)
        # the end strips take their contacts between the tap rows only, so that no cuts overlap at the corners
        for left in (ring[0], ring[2] - 0.6):
            tap_strip(self.cell, left, taps[0] + 0.8, left + 0.6, taps[1], tap_kind)
            rect(self.cell, "tap", left, taps[0], left + 0.6, ring[3])
            rect(self.cell, "li", left + 0.04, taps[0] + 0.04, left + 0.56, ring[3] - 0.04)
            rect(self.cell, "met1", left + 0.06, taps[0] + 0.06, left + 0.54, ring[3] - 0.06)
        if tail_x:
            for side in (-1, +1):
                lo, hi = sorted((side * tail_x[0], side * tail_x[1]))
                rect(self.cell, "met3", lo, self.tail_bottom, hi, taps[1])
        if n_well:
            rect(self.cell, "nwell", ring[0] - 0.4, taps[0] - 0.4, ring[2] + 0.4, taps[1] + 1.2)

        # tank tree of each drain net: trunk, block, band, vias, strips and contacts, and the gate
        # bar that the strips join on met1 (the bars' pads beside the rows are left out)
        gate_letter = kind[0]
        for net, device, other in ((drain_a, a, b), (drain_b, b, a)):
            side = -1 if net == drain_a else +1
            block, edge = blocks[side]
            p = self.prefix(side)
            group = f"{kind} drains"
            trunk = f"{p}_trunk_{kind}"
            cuts = self.trunk_via((self.columns[side][0], base, self.columns[side][1], base + 2 * pitch))
            self.tap(side, base + pitch, trunk)
            inner_edge = self.columns[side][1] if side < 0 else self.columns[side][0]
            stats = counts[net]
            self.wire(side, group, trunk, f"{p}_{kind}_block", "via4", count=cuts)
            self.wire(side, group, f"{p}_{kind}_block", f"{p}_{kind}_band", "met4", 2 * pitch, abs(edge - inner_edge))
            for metal in ("met2", "met3", "met4"):
                self.wire(side, group, f"{p}_{kind}_band", f"{p}_{kind}_stack", metal, stats["band"], row_length / 3)
            self.wire(side, group, f"{p}_{kind}_stack", f"{p}_{kind}_m3", "via3", count=stats["via3"])
            self.wire(side, group, f"{p}_{kind}_m3", f"{p}_{kind}_m2", "via2", count=stats["via2"])
            self.wire(side, group, f"{p}_{kind}_m2", f"{p}_{kind}_m1", "via1", count=stats["via1"])
            self.strips(side, group, f"{p}_{kind}_m1", f"{p}_{kind}", width, stats["strips"], flavor)
            self.attach(device["name"], net, f"{p}_{kind}")

            # the gate bar of this net, joined to each of its drain strips on met1
            licons, mcons, ties = bar_cuts[net]
            gate = f"{p}_{gate_letter}gate"
            group = f"{kind} gates"
            self.wire(side, group, f"{p}_{kind}_strip", f"{gate}_bar", "met1", 0.29,
                      width / 3 + BAR_GAP + 2 * (SD + length), ties)
            self.wire(side, group, f"{gate}_bar", f"{gate}_li", "mcon", count=mcons)
            self.wire(side, group, f"{gate}_li", gate, "poly", count=licons)
            self.attach(other["name"], net, gate)
        self.y = taps[1] + 0.8 + 1.5
        self.level()

    def attach(self, device, net, node):
        self.attached.setdefault(device.upper(), {})[net] = node

    def body_tap(self, x0, length, y, kind, net):
        tap = tap_strip(self.cell, x0, y, x0 + length, y + 0.8, kind)
        for side in (-1, +1):
            self.rail_met1(net, side, tap[1], tap[3], tap[0] if side < 0 else tap[2])

    # tail mirror with its reference in the middle of every row

    def tail(self):
        tail, reference = find(self.devices, "XMTAIL"), find(self.devices, "XMREF")
        drain, gate, ground = tail["nets"][:3]
        bias = reference["nets"][1]
        rows = self.tail_rows()
        tail_slots = int(tail["values"]["nf"]) // rows // 2
        reference_slots = int(reference["values"]["nf"]) // rows // 2
        width, length = finger_width(tail), tail["values"]["l"]
        if abs(finger_width(reference) - width) > 1e-6 or reference["values"]["l"] != length:
            raise SystemExit("the tail and its reference must share finger width and length")
        slots = [drain] * (tail_slots // 2) + [bias] * reference_slots + [drain] * (tail_slots - tail_slots // 2)
        row_length = row_width(2 * len(slots), length)
        x0 = -row_length / 2
        self.tail_x = (row_length / 2 + 2.4, row_length / 2 + 3.6)
        bias_x, gate_x = self.lines[bias][-1], self.lines[gate][+1]
        y = self.y + 0.5
        gate_pads = []
        for row in range(rows):
            tap = tap_strip(self.cell, x0, y, x0 + row_length, y + 0.8, "p")
            for side in (-1, +1):
                self.rail_met1(ground, side, tap[1], tap[3], tap[0] if side < 0 else tap[2])
            # the reference's gates join in a bar of their own below the row
            y0 = y + 0.8 + 1.4
            strips, gates = [ground], []
            for net in slots:
                strips += [net, ground]
                gates += [bias if net == bias else gate] * 2
            terminals, extent = mos_row(self.cell, x0, y0, "nfet", width, length, strips, gates, top=gate, bottom=bias)
            band = (width - 0.2 - 0.4) / 2
            bands = {ground: (y0 + 0.1, y0 + 0.1 + band), drain: (y0 + 0.5 + band, y0 + 0.5 + 2 * band)}
            for net, (low, high) in bands.items():
                rect(self.cell, "met2", x0, low, x0 + row_length, high)
                for strip in terminals[net]:
                    via(self.cell, "via1", strip[0], low, strip[2], high)
                if net == ground:
                    for side in (-1, +1):
                        self.rail(net, side, low, high, x0 if side < 0 else x0 + row_length)
                else:
                    for side in (-1, +1):
                        lo, hi = sorted((side * self.tail_x[0], side * self.tail_x[1]))
                        rect(self.cell, "met2", min(lo, x0), low, max(hi, x0 + row_length), high)
                        via(self.cell, "via2", lo, low, hi, high)
            bar = terminals["top"]
            pad = (gate_x[0], bar[1] - 0.02, gate_x[1], bar[3] + 0.5)
            rect(self.cell, "met1", bar[0], bar[1], pad[2], bar[3])
            stack(self.cell, "met1", "met3", *pad)
            gate_pads.append(pad)
            bar = terminals["bottom"]
            rect(self.cell, "met1", bias_x[0], bar[1], bar[2], bar[3])
            stack(self.cell, "met1", "met3", bias_x[0], bar[1] - 0.5, bias_x[1], bar[3] + 0.02)
            y = pad[3] + 0.6
        tap = tap_strip(self.cell, x0, y, x0 + row_length, y + 0.8, "p")
        for side in (-1, +1):
            self.rail_met1(ground, side, tap[1], tap[3], tap[0] if side < 0 else tap[2])
        self.tail_bottom = self.y

        # bias resistors above the rows
        rref, rvref = find(self.devices, "XRREF"), find(self.devices, "XRVREF")
        y = tap[3] + 2.0
        heads_ref = res_high_po(self.cell, -8.0, y, rref["values"]["w"], rref["values"]["l"])
        heads_vref = res_high_po(self.cell, 2.0, y, rvref["values"]["w"], rvref["values"]["l"])
        current = rref["nets"][0]
        rect(self.cell, "met1", heads_ref[0][0], heads_ref[0][1], heads_vref[0][2], heads_ref[0][1] + 1.0)
        self.labels.append(("met1", current, (heads_ref[0][0], heads_ref[0][1], heads_vref[0][2], heads_ref[0][1] + 1.0)))
        top_ref = heads_ref[1]
        bias_top = top_ref[3]
        rect(self.cell, "met1", bias_x[0], top_ref[3] - 1.0, top_ref[2], top_ref[3])
        stack(self.cell, "met1", "met3", bias_x[0], top_ref[3] - 1.0, bias_x[1], top_ref[3])
        bias_line = rect(self.cell, "met3", bias_x[0], self.tail_bottom, bias_x[1], bias_top)
        self.labels.append(("met3", bias, bias_line))
        rect(self.cell, "met3", gate_x[0], self.tail_bottom, gate_x[1], gate_pads[-1][3])
        top_vref = heads_vref[1]
        self.rail_met1(rvref["nets"][1], +1, top_vref[3] - 1.0, top_vref[3], top_vref[0])
        self.y = max(heads_ref[1][3], heads_vref[1][3]) + 1.0

        # tail and reference capacitors in the columns, their units shared between both, so that
        # TP and TN lie over equal areas of each under the trunks
        self.column_y[-1] = self.column_y[+1] = self.tail_bottom
        for name, first in (("XCTAIL", -1), ("XCREF", +1)):
            device = find(self.devices, name)
            top_net, bottom_net = device["nets"][:2]
            for unit in range(int(device["values"].get("m", 1))):
                side = first if unit % 2 == 0 else -first
                top, bottom, tab = self.column_mim(side, device["values"]["w"], device["values"]["l"])
                via(self.cell, "via2", *tab)
                self.rail(bottom_net, side, tab[1], tab[3], tab[0] if side < 0 else tab[2])
                inner = (side * self.tail_x[0], side * self.tail_x[1]) if top_net == drain else self.rails[top_net][side]
                lo, hi = sorted(inner)
                plate_edge = top[2] if side < 0 else top[0]
                rect(self.cell, "met4", min(lo, plate_edge), top[1], max(hi, plate_edge), top[1] + 3.0)
                via(self.cell, "via3", lo, top[1], hi, top[1] + 3.0)
        self.tail_top = self.y
        self.level()

    # bias filters and fast start, below the tail

    def filter_capacitors(self):
        """The varactor bias's MOS capacitors in rows across the core, a tap under each row."""
        device = find(self.devices, "XCFV")
        drain, gate, source, body = device["nets"][:4]
        fingers, width, length = int(device["values"].get("nf", 1)), finger_width(device), device["values"]["l"]
        room = 2 * self.half - 10.0
        rows = math.ceil(fingers / max(1, int((room - SD) / (length + SD))))
        line = self.lines[gate][-1]
        band = min(1.0, (width - 0.6) / 2)
        y = self.y + 0.5
        for row in range(rows):
            count = len(range(row, fingers, rows))
            row_length = row_width(count, length)
            x0 = -row_length / 2
            tap = tap_strip(self.cell, x0, y, x0 + row_length, y + 0.8, "p")
            for side in (-1, +1):
                self.rail_met1(body, side, tap[1], tap[3], tap[0] if side < 0 else tap[2])
            y0 = y + 1.3
            strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
            terminals, extent = mos_row(self.cell, x0, y0, flavor(device), width, length, strips, [gate] * count,
                                        top=gate, dummies=False)

            # sources and drains on a met2 band to vss, gates to the varactor bias line
            low, high = y0 + width / 2 - band, y0 + width / 2 + band
            rect(self.cell, "met2", x0, low, x0 + row_length, high)
            for net in dict.fromkeys((drain, source)):
                for strip in terminals[net]:
                    via(self.cell, "via1", strip[0], low, strip[2], high)
                for side in (-1, +1):
                    self.rail(net, side, low, high, x0 if side < 0 else x0 + row_length)
            bar = terminals["top"]
            rect(self.cell, "met1", line[0], bar[1], bar[2], bar[3])
            stack(self.cell, "met1", "met3", line[0], bar[1] - 0.25, line[1], bar[3] + 0.25)
            self.line_bottom.setdefault(gate, bar[1] - 0.25)
            y = bar[3] + 0.6
        self.y = y + 0.5

    def filters_and_start(self):
        """The filter resistors and their bypasses, then the supply detector and inverters, then
        the divider and the timer capacitor; a row each, joined through met2 channels and met3 links."""
        tracks, plates = [], {}
        for patterns in (("XMFT", "XMST", "XMSTN", "XMFV", "XMSV"),
                         ("XMSINK", "XMDET", "XMRST", r"XMI[4-7]N", "XMPD", "XMPU", "XMPT", r"XMI[4-7]P"),
                         ("XCT", r"XRD[TB]", "XCEB", "XREB")):
            members = []
            for pattern in patterns:
                members += [device for device in self.devices
                            if re.fullmatch(pattern, device["name"], re.I) and device not in members]
            found, found_plates, self.y = self.device_row(members, self.y)
            tracks += found
            plates.update(found_plates)
        # the tail starts on the via4 grid, as it did at the origin, so that its arrays keep their cuts
        self.y = math.ceil((self.y + 1.0) / 1.6) * 1.6
        self.link(tracks, plates, self.y)
        self.level()

    def device_row(self, members, y):
        """Devices left to right, each run of one kind and body between two taps of its own (and in
        an nwell of its own for a pmos). Sources, drains, taps and the first head of a resistor
        reach down into a channel below the row, gates and last heads up into one above. Returns
        the channels' tracks, the MIM top plates and the row's top."""
        groups = []
        for device in members:
            model = flavor(device)
            kind = model[0] if "fet" in model else model
            body = device["nets"][3] if "fet" in model else None
            if groups and groups[-1][:2] == (kind, body):
                groups[-1][2].append(device)
            else:
                groups.append((kind, body, [device]))

        # widths, so that the row is centred
        def width_of(device):
            values = device["values"]
            if "fet" in device["model"]:
                return row_width(int(values.get("nf", 1)), values["l"])
            if "cap_mim" in device["model"]:
                return TAB + 0.4 + values["w"]
            segments = max(1, math.ceil(values["l"] / 15.0))
            segments += 1 - segments % 2
            return segments * (values["w"] + 1.0) - 1.0 + 2 * RESISTOR_MARGIN

        total = -WELL_GAP
        for kind, body, devices in groups:
            total += WELL_GAP + (2.4 if body else 0.0) + sum(map(width_of, devices)) + DEVICE_GAP * (len(devices) - 1)
        if total > 2 * self.half - 2.0:
            if len(members) < 2:
                raise SystemExit(f"{members[0]['name']} is {total:.1f} um long, wider than the core")
            # too wide: half the devices in a row of their own below the rest
            tracks, plates, y = self.device_row(members[:len(members) // 2], y)
            more, more_plates, y = self.device_row(members[len(members) // 2:], y)
            return tracks + more, {**plates, **more_plates}, y

        down, up = [], []
        for kind, body, devices in groups:
            down += [body] if body else []
            for device in devices:
                if "fet" in device["model"]:
                    down += [device["nets"][2], device["nets"][0]]
                    up.append(device["nets"][1])
                elif "res" in device["model"]:
                    down.append(device["nets"][0])
                    up.append(device["nets"][1])
        down, up = list(dict.fromkeys(down)), list(dict.fromkeys(up))

        # devices
        y0 = y + len(down) * TRACK_PITCH + 0.6
        x = -total / 2
        legs_down, legs_up, plates, top = [], [], {}, y0
        for kind, body, devices in groups:
            start = x
            height = max(max(finger_width(device) for device in devices), 0.6) if body else 0.0
            # a tap at both ends, so that no diffusion lies 15 um from one
            if body:
                tap = tap_strip(self.cell, x, y0, x + 0.6, y0 + height, "n" if kind == "p" else "p")
                legs_down.append((body, tap[0], tap[2], tap[1]))
                x += 1.2
            for device in devices:
                values = device["values"]
                if "fet" in device["model"]:
                    drain, gate, source = device["nets"][:3]
                    fingers = int(values.get("nf", 1))
                    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
                    terminals, extent = mos_row(self.cell, x, y0, flavor(device), finger_width(device), values["l"],
                                                strips, [gate] * fingers, top=gate, dummies=False)
                    for net in dict.fromkeys(strips):
                        legs_down += [(net, strip[0], strip[2], strip[1]) for strip in terminals[net]]
                    bar = terminals["top"]
                    middle = (bar[0] + bar[2]) / 2
                    legs_up.append((gate, middle - 0.165, middle + 0.165, bar[3]))
                    top = max(top, bar[3])
                elif "res" in device["model"]:
                    first, last, _ = self.chain(x + RESISTOR_MARGIN, y0, device)
                    legs_down.append((device["nets"][0], first[0], first[2], first[1]))
                    legs_up.append((device["nets"][1], last[0], last[2], last[3]))
                    top = max(top, last[3])
                else:
                    # mim: bottom plate by a tab to its rail, top plate to its link later
                    plate, bottom, _ = mim(self.cell, x + TAB + 0.2, y0 + 0.2, values["w"], values["l"])
                    tab = (x, bottom[1], x + TAB, bottom[1] + 3.0)
                    rect(self.cell, "met3", tab[0], tab[1], bottom[0], tab[3])
                    via(self.cell, "via2", *tab)
                    self.rail(device["nets"][1], -1, tab[1], tab[3], tab[2])
                    plates[device["nets"][0]] = (plate, (tab[0], bottom[1], bottom[2], bottom[3]))
                    top = max(top, bottom[3])
                x += width_of(device) + DEVICE_GAP
            x -= DEVICE_GAP
            if body:
                tap = tap_strip(self.cell, x + 0.6, y0, x + 1.2, y0 + height, "n" if kind == "p" else "p")
                legs_down.append((body, tap[0], tap[2], tap[1]))
                x += 1.2
            if kind == "p":
                rect(self.cell, "nwell", start - 0.4, y0 - 0.4, x + 0.4, y0 + height + 0.4)
            x += WELL_GAP

        lower, _ = self.channel(legs_down, down, y, upward=False)
        upper, top = self.channel(legs_up, up, top + 0.6, upward=True)
        return lower + upper, plates, top + 0.6

    def channel(self, legs, nets, base, upward):
        """A met2 track a net from base upwards, each leg on met1 from its terminal to its own track
        with a via1 there; returns the tracks as (net, box) and the channel's top."""
        tracks = []
        for index, net in enumerate(nets):
            low = base + index * TRACK_PITCH
            mine = [leg for leg in legs if leg[0] == net]
            for _, x0, x1, edge in mine:
                if upward:
                    rect(self.cell, "met1", x0, edge - 0.1, x1, low + TRACK)
                else:
                    rect(self.cell, "met1", x0, low, x1, edge + 0.1)
                via(self.cell, "via1", x0, low, x1, low + TRACK)
            box = rect(self.cell, "met2", min(leg[1] for leg in mine), low, max(leg[2] for leg in mine), low + TRACK)
            tracks.append((net, box))
        return tracks, base + len(nets) * TRACK_PITCH

    def link(self, tracks, plates, top):
        """Every net's tracks to its rail, to its line, or to a met3 link of its own left of the tail
        gate line when it has more than one track or a MIM plate; lines that run up the core are
        drawn later from their lowest track."""
        nets, verticals = {}, []
        for net, box in tracks:
            nets.setdefault(net, []).append(box)
        right = min(x0 for sides in self.lines.values() for x0, _ in sides.values() if x0 > 0) - 1.0
        for net, boxes in nets.items():
            if net in self.rails:
                for box in boxes:
                    self.rail(net, -1, box[1], box[3], box[2])
                continue
            if net in self.lines:
                x0, x1 = self.long_line(net)
            elif len(boxes) > 1 or net in plates:
                x0, x1 = right - LINK, right
                right -= LINK_PITCH
            else:
                continue
            for box in boxes:
                rect(self.cell, "met2", min(box[0], x0), box[1], max(box[2], x1), box[3])
                via(self.cell, "via2", x0, box[1], x1, box[3])
            low, high = min(box[1] for box in boxes), max(box[3] for box in boxes)
            if net in plates:
                plate = plates[net][0]
                strap = rect(self.cell, "met4", plate[2] - 1.0, plate[1], x1, plate[1] + 1.2)
                via(self.cell, "via3", x0, strap[1], x1, strap[3])
                high = max(high, strap[3])
            if net in self.lines:
                high = top
            verticals.append((net, x0, x1, low, high))
            if net in self.lines and len(self.lines[net]) > 1:
                self.line_bottom[net] = min(low, self.line_bottom.get(net, low))
                continue
            rect(self.cell, "met3", x0, low, x1, high)

        # a resized MIM must stay clear of every met3 line and link that passes it
        for net, x0, x1, low, high in verticals:
            for name, (_, box) in plates.items():
                if x0 < box[2] + 0.3 and box[0] - 0.3 < x1 and low < box[3] and box[1] < high:
                    raise SystemExit(f"the met3 of {net} runs into the bottom plate of the MIM on {name}")

    # fixed capacitor between the tank nodes

    def fixed(self):
        """The fixed capacitor in two halves, one in each column with its top plate on that column's
        trunk, connected in anti-parallel; each bottom plate crosses to the other trunk on met4."""
        halves = [device for device in self.devices if re.fullmatch(r"XCFIX\w*", device["name"], re.I)]
        if len(halves) != 2 or len({device["nets"][0] for device in halves}) != 2:
            raise SystemExit("the fixed capacitor must be two halves with their top plates on TP and TN")
        for device in halves:
            top_net, bottom_net = device["nets"][:2]
            side = -1 if top_net == self.ports["TP"] else +1
            half = device["name"][len("XCFIX"):].lower()
            width, length = sorted((device["values"]["w"], device["values"]["l"]))
            top, bottom, tab = self.column_mim(side, width, length)
            node = f"{self.prefix(side)}_cfix{half}"
            self.record_mim(side, "fixed MIM", top, node)
            tab_cuts = via(self.cell, "via3", *tab)
            other = self.columns[-side]
            rect(self.cell, "met4", min(tab[0], other[0]), tab[1], max(tab[2], other[1]), tab[3])
            strap = (other[0] + 0.5, tab[1], other[1] - 0.5, tab[3])
            trunk_cuts = self.trunk_via(strap)
            across = abs((other[0] + other[1]) / 2 - (tab[0] + tab[2]) / 2)
            q = self.prefix(-side)
            far = f"{q}_cfix{half}"
            trunk = f"{q}_trunk_cfix{half}"
            self.tap(-side, centre(strap)[1], trunk)
            self.wire(-side, "fixed MIM", trunk, f"{far}_strap", "via4", count=trunk_cuts)
            self.wire(-side, "fixed MIM", f"{far}_strap", f"{far}_tab", "met4", tab[3] - tab[1], across)
            self.wire(-side, "fixed MIM", f"{far}_tab", f"{far}_m3", "via3", count=tab_cuts)
            self.wire(-side, "fixed MIM", f"{far}_m3", far, "met3", tab[3] - tab[1], width / 2 / 3)
            self.mims.append({"top": top_net, "bottom": bottom_net, "nodes": [node, far]})
            self.column_y[-side] = self.column_y[side]
            self.level()

    # varactors, their coupling MIMs and gate resistors

    def varactors(self):
        # varactor bias and bypass enable across the core, each to its short line on the far side
        reach = {}
        for index, net in enumerate(net for net, sides in self.lines.items() if len(sides) > 1):
            low = self.y + 0.4 + index * 1.0
            left, right = self.lines[net][-1], self.lines[net][+1]
            rect(self.cell, "met2", left[0], low, right[1], low + 0.6)
            for side, (x0, x1) in ((-1, left), (+1, right)):
                via(self.cell, "via2", x0, low, x1, low + 0.6)
                reach[net, side] = [self.line_bottom[net] if (x0, x1) == self.long_line(net) else low, low + 0.6]
        base = self.y + 2.4

        for side, coupler_name, varactor_name, resistor_name, switch_name in (
                (-1, "XCCP", "XVARP", "XRGP", "XMSGP"), (+1, "XCCN", "XVARN", "XRGN", "XMSGN")):
            coupler, device, resistor = (find(self.devices, name) for name in (coupler_name, varactor_name, resistor_name))
            gate, tune, ground = device["nets"][:3]
            tabs = []
            for unit in range(int(coupler["values"].get("m", 1))):
                top, bottom, tab = self.column_mim(side, coupler["values"]["w"], coupler["values"]["l"])
                tabs.append(tab)
                node = f"{self.prefix(side)}_cc{unit}"
                self.record_mim(side, "varactor coupler", top, node)
                self.mims.append({"top": coupler["nets"][0], "bottom": coupler["nets"][1], "nodes": [node, coupler["nets"][1].lower()]})
            values = device["values"]
            fingers = int(values.get("vm", 1) * values.get("m", 1))
            rows = next(count for count in range(1, fingers + 1)
                        if fingers % count == 0 and fingers // count <= VARACTOR_ROW)
            per_row = fingers // rows
            row_length = per_row * (values["l"] + 0.68) + 0.68
            x0 = 2.0 if side > 0 else -2.0 - row_length
            y = base + 3.0
            pads, wells_boxes = [], []
            for row in range(rows):
                terminals, well = varactor(self.cell, x0, y + 0.59, values["w"], values["l"], per_row)
                wells_boxes.append(well)
                wells = terminals["well"]
                middle = y + 0.59 + values["w"] / 2
                strap = rect(self.cell, "met2", wells[0][0], middle - 1.0, wells[-1][2], middle + 1.0)
                for metal in wells:
                    via(self.cell, "via1", metal[0], strap[1], metal[2], strap[3])
                self.rail(tune, side, strap[1], strap[3], strap[0] if side < 0 else strap[2])
                for bar in terminals["gate"]:
                    end = (bar[0], bar[1], bar[0] + 1.0, bar[3]) if side > 0 else (bar[2] - 1.0, bar[1], bar[2], bar[3])
                    pad = (end[0], end[1] - 0.4, end[2], end[3]) if bar is terminals["gate"][0] else (end[0], end[1], end[2], end[3] + 0.4)
                    stack(self.cell, "met1", "met3", *pad)
                    pads.append(pad)
                y = well[3] + 0.6
            rect(self.cell, "nwell", wells_boxes[0][0], wells_boxes[0][1], wells_boxes[-1][2], wells_boxes[-1][3])
            tap = tap_strip(self.cell, x0, y + 0.6, x0 + row_length, y + 1.4, "p")
            self.rail_met1(ground, side, tap[1], tap[3], tap[2] if side > 0 else tap[0])
            y = tap[3] + 1.0
            gate_line = rect(self.cell, "met3", pads[0][0], min(p[1] for p in pads), pads[0][2], max(p[3] for p in pads))

            # gate resistor beside the varactor, between it and the rails
            heads = res_high_po(self.cell, x0 - 3.0 if side < 0 else x0 + row_length + 2.3, base + 0.3,
                                resistor["values"]["w"], resistor["values"]["l"])
            low, high = heads
            joint = (min(low[0], gate_line[0]), low[1], max(low[2], gate_line[2]), low[1] + 1.0)
            rect(self.cell, "met1", *joint)
            stack(self.cell, "met1", "met3", gate_line[0], joint[1], gate_line[2], joint[3])
            rect(self.cell, "met3", gate_line[0], joint[1], gate_line[2], gate_line[3])
            self.rail_met1(resistor["nets"][0], side, high[3] - 1.0, high[3], high[0] if side < 0 else high[2])
            reach[resistor["nets"][0], side][1] = high[3]
            self.gate_bypass(find(self.devices, switch_name), side, heads, joint, reach)

            # coupler bottom plates to the gate line
            spine = self.column_spine(side, tabs, gate_line[1], gate_line[1] + 1.0)
            # the joint sits above the ground tap, because between two rows it would overlap the
            # pads' own via2, which are not on the common grid
            joint_y = tap[3] + 0.8
            edge = spine[0] if side < 0 else spine[2]
            rect(self.cell, "met3", gate_line[0], gate_line[3], gate_line[2], joint_y + 0.5)
            rect(self.cell, "met2", min(edge, gate_line[0]), joint_y - 0.5, max(edge, gate_line[2]), joint_y + 0.5)
            via(self.cell, "via2", gate_line[0], joint_y - 0.5, gate_line[2], joint_y + 0.5)
            rect(self.cell, "met2", spine[0], min(spine[1], joint_y - 0.5), spine[2], max(spine[3], joint_y + 0.5))
            self.y = max(self.y, y, joint_y + 1.0)
        for (net, side), (low, high) in reach.items():
            x0, x1 = self.lines[net][side]
            rect(self.cell, "met3", x0, low, x1, high)
        self.level()

    def long_line(self, net):
        """The outer of the lines of net, which runs the core's length."""
        return max(self.lines[net].values(), key=lambda span: abs(span[0] + span[1]))

    def gate_bypass(self, switch, side, heads, joint, reach):
        """The pmos across a gate resistor, between the resistor and the lines, in a well of its own:
        drains on met2 to the varactor bias line, sources down to the resistor's joint with the gate
        line, gate bar to the enable line and the well tap to its rail."""
        drain, gate, source, well = switch["nets"][:4]
        low, high = heads
        values = switch["values"]
        fingers, width = int(values.get("nf", 1)), finger_width(switch)
        length = row_width(fingers, values["l"])
        inner = min(abs(x) for net in (drain, gate) for x in self.lines[net][side])
        resistor = low[0] - 0.3 if side < 0 else low[2] + 0.3
        middle = side * (inner + abs(resistor)) / 2
        x0, y0 = middle - length / 2, low[3] + 0.6
        if length + 0.8 > abs(abs(resistor) - inner) - 1.0 or y0 + width + 2.6 > high[1]:
            raise SystemExit(f"{switch['name']} does not fit between its gate resistor and the lines")
        strips = [drain if (index % 2 == 0) == (side < 0) else source for index in range(fingers + 1)]
        terminals, extent = mos_row(self.cell, x0, y0, flavor(switch), width, values["l"], strips, [gate] * fingers,
                                    top=gate, dummies=False)
        band = (y0 + width / 2 - 0.3, y0 + width / 2 + 0.3)
        rect(self.cell, "met2", x0, band[0], x0 + length, band[1])
        for strip in terminals.get(drain, []):
            via(self.cell, "via1", strip[0], band[0], strip[2], band[1])
        self.rail(drain, side, band[0], band[1], x0 + length if side < 0 else x0)
        for strip in terminals.get(source, []):
            rect(self.cell, "met1", strip[0], joint[1], strip[2], strip[1] + 0.1)
        sources = terminals.get(source, [])
        rect(self.cell, "met1", min(box[0] for box in sources + [joint]), joint[1],
             max(box[2] for box in sources + [joint]), joint[3])

        bar = terminals["top"]
        line = self.lines[gate][side]
        rect(self.cell, "met1", min(bar[0], line[0]), bar[1], max(bar[2], line[1]), bar[3])
        stack(self.cell, "met1", "met3", line[0], bar[1] - 0.2, line[1], bar[3] + 0.2)
        reach[gate, side][1] = bar[3] + 0.2
        tap = tap_strip(self.cell, x0, bar[3] + 0.6, x0 + length, bar[3] + 1.2, "n")
        self.rail_met1(well, side, tap[1], tap[3], tap[0] if side < 0 else tap[2])
        rect(self.cell, "nwell", x0 - 0.4, y0 - 0.4, x0 + length + 0.4, bar[3] + 1.6)

    # rails, trunks and labels

    def finish(self):
        top = max(self.y, self.column_y[-1], self.column_y[+1])
        for net, sides in self.rails.items():
            boxes = [rect(self.cell, "met3", x0, 0.0, x1, top) for x0, x1 in sides.values()]
            self.labels.append(("met3", net, boxes[-1]))
        # the two rails of a net meet below the core on met2
        for index, (net, sides) in enumerate(self.rails.items()):
            y = -1.5 - index * 1.5
            rect(self.cell, "met2", sides[-1][0], y - 1.0, sides[+1][1], y)
            for side in (-1, +1):
                via(self.cell, "via2", sides[side][0], y - 1.0, sides[side][1], y)
                rect(self.cell, "met3", sides[side][0], y - 1.0, sides[side][1], 0.0)
        tank_p, tank_n = self.ports["TP"], self.ports["TN"]
        for side, net in ((-1, tank_p), (+1, tank_n)):
            x0, x1 = self.columns[side]
            trunk = rect(self.cell, "met5", x0, self.tail_bottom, x1, top)
            self.trunks = getattr(self, "trunks", {})
            self.trunks[side] = trunk
            pin = (x0 + 1.0, self.pin_y - 5.0, x1 - 1.0, self.pin_y + 5.0)
            label(self.cell, "met5", net, *centre(pin), pin)

            # the trunk from the pin to each tap, in order along the axis both ways
            for taps in (sorted(tap for tap in self.taps[side] if tap[0] >= self.pin_y),
                         sorted((tap for tap in self.taps[side] if tap[0] < self.pin_y), reverse=True)):
                node, y = net, self.pin_y
                for tap_y, tap_node in taps:
                    self.wire(side, "trunk", node, tap_node, "met5", x1 - x0, max(abs(tap_y - y), 0.01))
                    node, y = tap_node, tap_y
        for metal, net, box in self.labels:
            label(self.cell, metal, net, *centre(box))

    def draw(self):
        self.filter_capacitors()
        self.filters_and_start()
        self.tail()
        self.pair_n = self.pair("XMN1", "XMN2", "nfet_lvt", tail_x=self.tail_x)
        self.pin_y = self.y
        self.pair_p = self.pair("XMP1", "XMP2", "pfet_lvt")
        bank_bottom = self.y
        for bit in sorted(self.bits(), reverse=True):
            self.bank_bit(bit)
        for net, (x0, x1) in self.bit_lines.items():
            self.labels.append(("met3", net, rect(self.cell, "met3", x0, bank_bottom, x1, self.y)))
        self.fixed()
        self.varactors()
        self.finish()
        return self.cell

    # bank bits

    def to_bit(self, net, x_from, y0, y1):
        """met1 from x_from to the bit line of net, and a stack up to it."""
        if net not in self.bit_lines:
            raise SystemExit(f"{net} is no bit pin of vco_core")
        x0, x1 = self.bit_lines[net]
        rect(self.cell, "met1", x_from, y0, x1, y1)
        stack(self.cell, "met1", "met3", x0, y0, x1, y1)

    def chain(self, x0, y0, device, longest=15.0, step=+1):
        """A res_high_po as an odd number of series segments side by side, the first at x0 and
        the next ones towards step; returns its first (bottom) head, its last (top) head and
        the far edge."""
        width, length = device["values"]["w"], device["values"]["l"]
        segments = max(1, math.ceil(length / longest))
        segments += 1 - segments % 2
        heads = []
        lefts = [x0 + step * index * (width + 1.0) for index in range(segments)]
        for left in lefts:
            heads.append(res_high_po(self.cell, left, y0, width, length / segments))
        grow = max(0.29, (1.27 - width) / 2 + 0.01)
        for layer in ("rpm", "psdm"):
            rect(self.cell, layer, min(lefts) - grow, heads[0][0][1] - 0.23, max(lefts) + width + grow,
                 heads[0][1][3] + 0.23)
        for index in range(segments - 1):
            end = 1 if index % 2 == 0 else 0
            first, second = heads[index][end], heads[index + 1][end]
            rect(self.cell, "met1", first[0], first[1], second[2], first[3])
        return heads[0][0], heads[-1][1], (max(lefts) + width) if step > 0 else min(lefts)

    def column_spine(self, side, boxes, y_low, y_high):
        """met2 along the tabs of one column, joined to each tab by via2."""
        for tab in boxes:
            via(self.cell, "via2", *tab)
        x0, x1 = boxes[0][0], boxes[0][2]
        low = min(y_low, min(box[1] for box in boxes))
        high = max(y_high, max(box[3] for box in boxes))
        return rect(self.cell, "met2", x0, low, x1, high)

    def bank_bit(self, bit):
        cell = self.cell
        capacitor_p, capacitor_n = find(self.devices, f"XCB{bit}P"), find(self.devices, f"XCB{bit}N")
        switch = find(self.devices, f"XMS{bit}")
        drain_p, gate, drain_n, ground = switch["nets"][:4]
        base = self.y

        # units under the trunks
        tabs = {-1: [], +1: []}
        for side, device in ((-1, capacitor_p), (+1, capacitor_n)):
            for unit in range(int(device["values"].get("m", 1))):
                top, bottom, tab = self.column_mim(side, device["values"]["w"], device["values"]["l"])
                tabs[side].append(tab)
                node = f"{self.prefix(side)}_b{bit}_{unit}"
                self.record_mim(side, f"bank bit {bit} MIM", top, node)
                bottom_net = device["nets"][1]
                self.mims.append({"top": device["nets"][0], "bottom": bottom_net,
                                  "nodes": [node, f"{bottom_net.lower()}_plate_{unit}"]})

        # switch
        width, length = finger_width(switch), switch["values"]["l"]
        row_length = switch_length(switch)
        x0 = -row_length / 2
        tap = tap_strip(cell, x0, base + 0.5, x0 + row_length, base + 1.5, "p")
        for side in (-1, +1):
            self.rail_met1(ground, side, tap[1], tap[3], tap[0] if side < 0 else tap[2])
        y0 = base + 2.0
        terminals, extent = switch_row(cell, x0, y0, switch)
        band = (width - 0.2 - 0.4) / 2
        bands = {drain_n: (y0 + 0.1, y0 + 0.1 + band), drain_p: (y0 + 0.5 + band, y0 + 0.5 + 2 * band)}
        switch_cuts = {}
        for net, side in ((drain_p, -1), (drain_n, +1)):
            low, high = bands[net]
            spine = self.column_spine(side, tabs[side], low, high)
            edge = spine[0] if side < 0 else spine[2]
            rect(cell, "met2", min(edge, x0), low, max(edge, x0 + row_length), high)
            switch_cuts[net] = sum(via(cell, "via1", strip[0], low, strip[2], high) for strip in terminals[net])

            # bottom plates to the switch: each tab with its via2 and spine, then the band and the strips
            node = net.lower()
            group = f"bank bit {bit} plates to switch"
            middle = (low + high) / 2
            for chain in (sorted((centre(tab)[1], unit) for unit, tab in enumerate(tabs[side]) if centre(tab)[1] >= middle),
                          sorted(((centre(tab)[1], unit) for unit, tab in enumerate(tabs[side]) if centre(tab)[1] < middle),
                                 reverse=True)):
                above, y = f"{node}_spine", middle
                for tab_y, unit in chain:
                    self.wire(side, group, above, f"{node}_tab_{unit}", "met2", spine[2] - spine[0], max(abs(tab_y - y), 0.01))
                    self.wire(side, group, f"{node}_tab_{unit}", f"{node}_plate_{unit}", "via2",
                              count=grid_count(tabs[side][unit], "via2"))
                    above, y = f"{node}_tab_{unit}", tab_y
            switch_edge = x0 if side < 0 else x0 + row_length
            self.wire(side, group, f"{node}_band", f"{node}_spine", "met2", high - low, abs(switch_edge - edge))
            self.wire(side, group, f"{node}_m2", f"{node}_band", "met2", high - low, row_length / 3)
            self.wire(side, group, f"{node}_m1", f"{node}_m2", "via1", count=switch_cuts[net])
            self.wire(side, group, f"{node}_strip", f"{node}_m1", "met1", 0.29, width / 3, len(terminals[net]))
            licons = int((width - 0.12 - 0.17) / 0.34) + 1
            mcons = int((licons - 1) * 0.34 / 0.36) + 1
            strips = len(terminals[net])
            self.wire(side, group, f"{node}_li", f"{node}_strip", "mcon", count=mcons * strips)
            self.wire(side, group, f"{node}_licon", f"{node}_li", "li", 0.17, 0.09, licons * strips)
            self.wire(side, group, node, f"{node}_licon", "ndiff", count=licons * strips)
        bar = terminals["top"]

        # bias resistors, gate divider and inverter
        block = bar[3] + 2.0
        bias_p, bias_n = find(self.devices, f"XRB{bit}P"), find(self.devices, f"XRB{bit}N")
        divider_top, divider_bottom = find(self.devices, f"XRG{bit}A"), find(self.devices, f"XRG{bit}B")
        left = -self.half + 1.0
        first_p, last_p, right_p = self.chain(left, block, bias_p)
        stack(cell, "met1", "met2", first_p[0], first_p[1], first_p[2], first_p[1] + 1.0)
        rect(cell, "met2", first_p[0], bands[drain_p][0], first_p[2], first_p[1] + 1.0)
        span = divider_top["values"]["w"]
        first_g, last_g, left_g = self.chain(-span / 2 - 2.5 - divider_bottom["values"]["w"], block, divider_bottom, step=-1)
        if left_g < right_p + 2.0:
            raise SystemExit(f"bank bit {bit}: the gate divider runs into the bias resistor")
        first_a, last_a, _ = self.chain(-span / 2, block, divider_top)
        rect(cell, "met1", first_g[0], first_g[1], first_a[2], first_g[1] + 0.6)
        rect(cell, "met1", first_a[0], bar[1], first_a[2], first_a[1] + 0.6)
        stack(cell, "met1", "met2", last_g[0], last_g[3] - 1.0, last_g[2], last_g[3])
        self.rail(ground, -1, last_g[3] - 1.0, last_g[3], last_g[2])
        right = self.half - 4.0
        segments = max(1, math.ceil(bias_n["values"]["l"] / 15.0))
        segments += 1 - segments % 2
        chain_width = segments * (bias_n["values"]["w"] + 1.0) - 1.0
        first_n, last_n, _ = self.chain(right - chain_width, block, bias_n)
        stack(cell, "met1", "met2", first_n[0], first_n[1], first_n[2], first_n[1] + 1.0)
        rect(cell, "met2", first_n[0], bands[drain_n][0], first_n[2], first_n[1] + 1.0)

        # inverter beside the gate divider, its gates at the divider's top
        inverter_p, inverter_n = find(self.devices, f"XMI{bit}P"), find(self.devices, f"XMI{bit}N")
        output, bit_pin, reference, well = inverter_p["nets"][:4]
        y_inverter = last_a[3] + 0.4 + BAR_GAP + BAR
        n_x = first_a[2] + 2.3
        n_terminals, n_extent = mos_row(cell, n_x, y_inverter, "nfet",
                                        inverter_n["values"]["w"], inverter_n["values"]["l"],
                                        [inverter_n["nets"][2], output], [bit_pin], bottom=bit_pin, dummies=False)
        p_x = n_extent[2] + 2.0
        p_terminals, p_extent = mos_row(cell, p_x, y_inverter, "pfet", inverter_p["values"]["w"], inverter_p["values"]["l"],
                                        [output, reference], [bit_pin], bottom=bit_pin, dummies=False)
        rect(cell, "nwell", p_x - 0.8, y_inverter - 2.6, p_extent[2] + 0.8, p_extent[3] + 2.8)
        well_tap = tap_strip(cell, p_x, y_inverter - 2.2, p_extent[2], y_inverter - 1.4, "n")
        source_strip = n_terminals[inverter_n["nets"][2]][0]
        body = tap_strip(cell, n_extent[0] - 1.0, n_extent[1], n_extent[0] - 0.4, n_extent[3], "p")
        rect(cell, "met1", body[0], source_strip[1], source_strip[2], source_strip[3])
        n_bar, p_bar = n_terminals["bottom"], p_terminals["bottom"]
        rect(cell, "met1", n_bar[0], n_bar[1], p_bar[2], n_bar[3])
        self.to_bit(bit_pin, n_bar[0], n_bar[1] - 0.15, n_bar[3] + 0.16)
        self.to_bit(divider_top["nets"][0], first_a[0], last_a[1] + 0.03, last_a[1] + 0.63)

        # sources and the well to their rails, each on its own met2 row
        top_y = n_extent[3]
        rows = [(inverter_n["nets"][2], n_terminals[inverter_n["nets"][2]][0], top_y + 0.4),
                (reference, p_terminals[reference][0], top_y + 1.4)]
        for net, strip, y in rows:
            rect(cell, "met1", strip[0], strip[1], strip[2], y + 0.6)
            pad = (strip[0], y, strip[2] + 0.4, y + 0.6) if net == reference else (strip[0] - 0.4, y, strip[2], y + 0.6)
            stack(cell, "met1", "met2", *pad)
            self.rail(net, +1, y, y + 0.6, pad[0])
        stack(cell, "met1", "met2", well_tap[2] - 0.6, well_tap[1], well_tap[2], well_tap[3])
        self.rail(well, +1, well_tap[1], well_tap[3], well_tap[2] - 0.6)

        # bias node on met1 across the top
        h_y = max(top_y + 2.6, last_p[3] + 0.5, last_n[3] + 0.5, last_g[3] + 0.5)
        rect(cell, "met1", last_p[0], h_y, last_n[2], h_y + 0.6)
        for head in (last_p, last_n):
            rect(cell, "met1", head[0], head[3] - 0.5, head[2], h_y + 0.6)
        for strip in (n_terminals[output][0], p_terminals[output][0]):
            rect(cell, "met1", strip[0], strip[1], strip[2], h_y + 0.6)

        # gate capacitor above, its top plate down to the switch gate on met4
        capacitor_gate = find(self.devices, f"XCG{bit}")
        side_length = capacitor_gate["values"]["w"]
        capm_y = h_y + 0.6 + 2.0
        capm_x = -side_length / 2 - 2.0
        top, bottom, _ = mim(cell, capm_x, capm_y, side_length, capacitor_gate["values"]["l"])
        tab = (bottom[2], bottom[1], bottom[2] + TAB, bottom[1] + 3.0)
        rect(cell, "met3", *tab)
        via(cell, "via2", *tab)
        self.rail(ground, +1, tab[1], tab[3], tab[0])
        pad = (bar[2] + 0.6, bar[1] - 0.2, bar[2] + 1.6, bar[3] + 0.4)
        rect(cell, "met1", bar[0], bar[1], pad[2], bar[3])
        stack(cell, "met1", "met4", *pad)
        rect(cell, "met4", pad[0], pad[1], pad[2], top[3])
        rect(cell, "met4", top[2] - 0.2, top[1], pad[2], top[3])
        self.y = bottom[3] + 1.0
        self.level()

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "vco_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--units", action="store_true", help="draw the varactor and one bank bit alone")
    parser.add_argument("--png", default=str(ROOT / "layout" / "vco_core.png"))
    arguments = parser.parse_args()
    devices = parse_spice(arguments.schematic)
    out = pathlib.Path(arguments.out)
    if arguments.units:
        units(devices, out / "units")
        return
    out.mkdir(parents=True, exist_ok=True)
    core = Core(devices)
    core.draw()
    core.library.write_gds(out / "vco_core.gds")
    print(f"wrote {out / 'vco_core.gds'}")

    bbox = core.cell.bounding_box()
    print(f"core {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um")
    tree = {"lines": [core.kit.line(record["name"], record["a"], record["b"], record["layer"], record["width"],
                                    record["length"], record["count"]) for record in core.tree],
            "attached": core.attached, "mims": core.mims}
    (out / "vco_core_tree.json").write_text(json.dumps(tree, indent=1) + "\n")
    print(f"wrote {out / 'vco_core_tree.json'}, {len(core.tree)} resistors")
    report = tree_report(core)
    (out / "vco_core_tree.txt").write_text(report)
    print(report)
    plot(core.cell, pathlib.Path(arguments.png))


def distances(core, corner):
    """Resistance from each node to the root of its tree (a tank pin, or a bank switch drain)."""
    parallel = {}
    for record in core.tree:
        ohm = core.kit.value(record["layer"], record["width"], record["length"], record["count"], corner)
        parallel[record["a"], record["b"]] = parallel.get((record["a"], record["b"]), 0.0) + 1 / ohm
    parent = {}
    for (a, b), siemens in parallel.items():
        if b in parent:
            raise SystemExit(f"{b} hangs from both {parent[b][0]} and {a}: the tank path is no tree")
        parent[b] = (a, 1 / siemens)
    found = {}

    def walk(node):
        if node not in found:
            found[node] = 0.0 if node not in parent else walk(parent[node][0]) + parent[node][1]
        return found[node]

    for node in parent:
        walk(node)
    return found, parent


def tree_report(core):
    """Each branch a side: the trunk from the pin to its tap, the branch itself and their sum."""
    leaves = []
    for device, nets in core.attached.items():
        leaves += nets.values()
    for mim in core.mims:
        leaves += [node for node in mim["nodes"] if node in {r["b"] for r in core.tree}]
    rows = {}
    for node in dict.fromkeys(leaves):
        side = -1 if node.startswith(core.prefix(-1) + "_") else +1 if node.startswith(core.prefix(+1) + "_") else None
        if side is None:
            label = re.sub(r"^d(\d)[pn]_plate_(\d+)$", r"bank bit \1 plate \2 to switch", node)
            side = -1 if re.match(r"d\d+p", node) else +1
        else:
            label = node.split("_", 1)[1]
        rows.setdefault(label, {})[side] = node
    text = ["drawn tank tree (ohm): trunk from the pin to the branch's tap, the branch, and their sum"]
    for corner in ("tt", "ss_cold"):
        found, parent = distances(core, corner)
        text.append(f"\n{corner:38} {'TP trunk':>8} {'branch':>8} {'sum':>8}   {'TN trunk':>8} {'branch':>8} {'sum':>8}")
        for label, nodes in rows.items():
            cells = []
            for side in (-1, +1):
                node = nodes.get(side)
                tap = node
                while tap in parent and "_trunk_" not in tap:
                    tap = parent[tap][0]
                trunk = found.get(tap, 0.0) if "_trunk_" in tap else 0.0
                cells.append(f"{trunk:8.3f} {found[node] - trunk:8.3f} {found[node]:8.3f}")
            text.append(f"{label:38} " + "   ".join(cells))
    return "\n".join(text) + "\n"


def plot(cell, path):
    """A small picture of the main layers."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("nwell", "#c8e6c9"), ("diff", "#66bb6a"), ("tap", "#2e7d32"), ("poly", "#e53935"),
             ("met1", "#1e88e5"), ("met2", "#8e24aa"), ("met3", "#00acc1"), ("capm", "#fdd835"),
             ("met4", "#fb8c00"), ("met5", "#6d4c41")]
    flat = cell.copy("plot").flatten()
    figure, axes = plt.subplots(figsize=(4.0, 8.0), dpi=110)
    for name, colour in shown:
        layer, datatype = LAYERS[name]
        polygons = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        alpha = 0.15 if name == "met5" else 0.5
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", fontsize=5, ncol=2, framealpha=0.8)
    axes.set_title("vco_core", fontsize=8)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
