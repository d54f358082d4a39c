"""Merge the parallel fingers of Magic's extracted core into one device each.

Magic writes every finger of a multi-finger MOS as its own instance, about
400 in the core, which makes each transient of the whole circuit ten times
slower than the schematic. Fingers with the same model, length, finger width,
gate, bulk and channel nets become one instance with the summed width,
diffusion areas and perimeters and nf set to their count, as the schematic
writes them, so a finger group keeps one mismatch draw scaled by its whole
area. A group whose width the repeated schematic instances of its nets
share out evenly, such as the units of a MOS capacitor, is split among them.
Parallel varactor fingers become one instance with m set to their
count (see gadrect.netlist.merge_varactors). With --tree, the drawn tank
path of each side, from layout/vco_core.py, is put between the tank pins and
the devices: each pair drain and gate and each MIM plate of the tank moves to
its own branch node, and the bank MIMs' bottom plates reach their switch
through the drawn plate path. Every wiring capacitor and every other device is
kept as extracted.

A MOS finger with a parameter that merging does not carry stops the merge,
and each merged device must have the width and finger count of its schematic
instance.

Each merged MOS and varactor takes the name of the schematic instance with
the same model, nets and length, so that a plain deck can save a device's
parameters by the same path on both views.
"""

import argparse
import json
import math
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import netlist  # noqa: E402
from gadrect.netlist import VARACTOR, NetlistError, joined_lines, merge_varactors  # noqa: E402
from gadrect.runlog import spice_number  # noqa: E402

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
AREAS = ("ad", "as", "pd", "ps")
CARRIED = {"w", "l", *AREAS}
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
# the kit bins no single device wider than this, so a larger group is split evenly
MAX_WIDTH = 1000.0
MIM = "sky130_fd_pr__cap_mim_m3_1"
CELL = "vco_core"
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / f"{CELL}.spice"


def signature(model, nodes, length):
    """What ties an extracted device to its schematic instance, whatever either is called."""
    nodes = [node.lower() for node in nodes]
    if len(nodes) == 4:
        drain, gate, source, bulk = nodes
        nodes = [tuple(sorted((drain, source))), gate, bulk]
    return model.lower(), tuple(nodes), round(float(length), 6)


def schematic_names(text, cell=CELL):
    """{signature: [instance names in netlist order]} of every MOS and varactor of ``cell``."""
    names = {}
    for device in netlist.devices(text, cell):
        if MOS.fullmatch(device.model) or device.model == VARACTOR:
            key = signature(device.model, device.nodes, device.parameters["l"])
            names.setdefault(key, []).append(device.name.upper())
    return names


def schematic_sizes(text, cell=CELL):
    """{instance name: (total width, finger count)} of every MOS; a varactor's fingers fold into
    its first instance, as the merge folds them, so it gets the width of one and their count."""
    sizes, first = {}, {}
    for device in netlist.devices(text, cell):
        if MOS.fullmatch(device.model):
            sizes[device.name.upper()] = (float(device.parameters["w"]), int(float(device.parameters.get("nf", 1))))
        elif device.model == VARACTOR:
            key = signature(device.model, device.nodes, device.parameters["l"])
            name = first.setdefault(key, device.name.upper())
            width, count = sizes.get(name, (float(device.parameters["w"]), 0))
            if width != float(device.parameters["w"]):
                raise NetlistError(f"{device.name} differs in width from {name}")
            sizes[name] = (width, count + int(float(device.parameters.get("m", 1))))
    return sizes


def check_sizes(text, sizes):
    """Each merged MOS and varactor against its schematic instance."""
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].upper() not in sizes:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        width, count = sizes[words[0].upper()]
        found = (float(values["w"]), int(values.get("nf", values.get("m", 1))))
        wanted = (width, count)
        if abs(found[0] - wanted[0]) > 1e-6 * wanted[0] or found[1] != wanted[1]:
            raise NetlistError(f"{words[0]} is merged as w={found[0]:g} with {found[1]} fingers, "
                               f"but its schematic instance has w={wanted[0]:g} and {wanted[1]}")


def describe(key):
    model, nodes, length = key
    if isinstance(nodes[0], tuple):
        channel, gate, bulk = nodes
        return f"{model}, channel {' '.join(channel)}, gate {gate}, bulk {bulk}, l={length:g}"
    return f"{model} on {' '.join(nodes)}, l={length:g}"


class Names:
    """Hands out schematic names, each at most once."""

    def __init__(self, names, sizes=None):
        self.names = names
        self.sizes = sizes or {}
        self.owner = {}

    def pieces(self, key, width, fingers):
        """Devices that a group of parallel fingers makes: as few as the kit's largest bin allows,
        or one for each schematic instance that the group's width and fingers share out evenly,
        as among the repeated units of a MOS capacitor."""
        pieces = math.ceil(width / MAX_WIDTH)
        found = self.names.get(key, [])
        if len(found) > pieces and fingers % len(found) == 0 and all(name in self.sizes for name in found):
            if abs(sum(self.sizes[name][0] for name in found) - width) <= 1e-6 * width:
                return len(found)
        return pieces

    def take(self, key, pieces, finger):
        found = self.names.get(key)
        if not found:
            raise NetlistError(f"{finger} and its parallel fingers fit no schematic device ({describe(key)})")
        if key[0] == VARACTOR:
            # the schematic's fingers fold into its first instance, as the benches fold them
            chosen = found[:1]
        elif len(found) == pieces:
            chosen = found
        else:
            raise NetlistError(f"{finger} and its parallel fingers make {pieces} device(s), but "
                               f"{len(found)} schematic instances fit ({', '.join(found)})")
        for name in chosen:
            if name in self.owner:
                raise NetlistError(f"{self.owner[name]} and {finger} both claim {name}")
            self.owner[name] = finger
        return chosen


def merge(text, names):
    kept, groups = [], {}
    for line in joined_lines(text):
        words = line.split()
        bare = [word for word in words if "=" not in word]
        if not words or words[0][0] not in "Xx" or not MOS.fullmatch(bare[-1]) or len(bare) != 6:
            kept.append(line)
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        dropped = sorted(set(map(str.lower, values)) - CARRIED)
        if dropped:
            raise NetlistError(f"{words[0]} has {', '.join(dropped)}, which merging does not carry over")
        values = {key.lower(): value for key, value in values.items()}
        drain, gate, source, bulk = bare[1:5]
        key = (bare[-1], tuple(sorted((drain, source))), gate, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append((bare, values))

    out = []
    for line in kept:
        if isinstance(line, str):
            out.append(line)
            continue
        members = groups[line]
        bare, values = members[0]
        key = signature(bare[-1], bare[1:5], values["l"])
        pieces = names.pieces(key, sum(spice_number(v["w"]) for _, v in members), len(members))
        chosen = names.take(key, pieces, bare[0])
        for piece, name in enumerate(chosen):
            part = members[piece::pieces]
            width = sum(spice_number(v["w"]) for _, v in part)
            sums = dict.fromkeys(AREAS, 0.0)
            for finger, finger_values in part:
                # a finger written source first has its drain and source areas the other way round;
                # magic writes a net's whole diffusion on one of its fingers, in kilo once it passes 1000
                turned = finger[1] != bare[1]
                for area in AREAS:
                    sums[area] += spice_number(finger_values.get(FLIPPED[area] if turned else area, "0"))
            out.append(f"{name} {' '.join(bare[1:5])} {bare[-1]} "
                       f"w={width:.6g} l={values['l']} nf={len(part)} "
                       + " ".join(f"{area}={sums[area]:.6g}" for area in AREAS))
    return "\n".join(out) + "\n", sum(len(m) for m in groups.values()), len(groups)


def name_varactors(text, names):
    out = []
    for line in joined_lines(text):
        words = line.split()
        if words and words[0][0] in "Xx" and VARACTOR in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            words[0] = names.take(signature(VARACTOR, words[1:4], values["l"]), 1, words[0])[0]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def series_reduced(lines, used):
    """Tree resistors with each run of single resistors in series as one.

    A node that joins exactly two tree resistors and nothing else of the netlist goes, and
    the pair becomes one resistor whose value is their sum and whose temperature
    coefficients are their value-weighted means. The sum of two quadratics in temperature
    is a quadratic, so the one resistor equals the pair at every corner and temperature,
    while the transient solves a matrix with a hundred fewer nodes.
    """
    resistors = []
    for line in lines:
        words = line.split()
        values = dict(word.split("=", 1) for word in words[4:])
        if set(values) - {"tc1", "tc2", "scale"}:
            raise NetlistError(f"tree resistor with a parameter that cannot be summed: {line}")
        size = f"{words[3]}*{values['scale'].strip('{}')}" if "scale" in values else words[3]
        coefficients = [values.get(key, "0").strip("{}") for key in ("tc1", "tc2")]
        resistors.append({"name": words[0], "nodes": [words[1].lower(), words[2].lower()],
                          "terms": [(size, *coefficients)]})

    while True:
        ends = Counter(node for resistor in resistors for node in resistor["nodes"])
        inner = next((node for node, count in ends.items() if count == 2 and node not in used), None)
        if inner is None:
            break
        first, second = [resistor for resistor in resistors if inner in resistor["nodes"]]
        outer = [node for node in first["nodes"] + second["nodes"] if node != inner]
        if first is second or outer[0] == outer[1]:
            raise NetlistError(f"tree node {inner} closes a loop")
        first["nodes"], first["terms"] = outer, first["terms"] + second["terms"]
        resistors.remove(second)

    reduced = []
    for resistor in resistors:
        terms = resistor["terms"]
        if len(terms) == 1:
            reduced.append(next(line for line in lines if line.split()[0] == resistor["name"]))
            continue
        total = "+".join(f"({size})" for size, _, _ in terms)
        weighted = ["+".join(f"({size})*({coefficients[index]})" for size, *coefficients in terms) for index in (0, 1)]
        reduced.append(f"{resistor['name']} {' '.join(resistor['nodes'])} 1 tc1={{({weighted[0]})/({total})}} "
                       f"tc2={{({weighted[1]})/({total})}} scale={{{total}}}")
    return reduced


def tank_tree(text, tree):
    """The drawn tank path of each side put between its pin and the devices.

    Extraction is capacitance-only, so the layout script writes each side's path as a tree of
    resistors with the kit's values. Each pair drain and gate named in the tree moves to its
    branch node, and each MIM of the tank to the nodes of its unit, in the order that the
    extraction lists units of the same nets; the wiring capacitors stay on the extracted nets.
    """
    attached = {name.upper(): {net.lower(): node for net, node in nets.items()} for name, nets in tree["attached"].items()}
    units = {}
    for mim in tree["mims"]:
        units.setdefault((mim["top"].lower(), mim["bottom"].lower()), []).append(mim["nodes"])
    seen, out = set(), []
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].upper() in attached:
            nets = attached[words[0].upper()]
            bare = [index for index, word in enumerate(words[1:5], 1) if "=" not in word]
            moved = set()
            for index in bare:
                if words[index].lower() in nets:
                    moved.add(words[index].lower())
                    words[index] = nets[words[index].lower()]
            if moved != set(nets):
                raise NetlistError(f"{words[0]} has no terminal on {', '.join(sorted(set(nets) - moved))}")
            seen.add(words[0].upper())
            line = " ".join(words)
        elif words and words[0][0] in "Xx" and MIM in words and len(words) > 3:
            key = (words[1].lower(), words[2].lower())
            if key in units:
                if not units[key]:
                    raise NetlistError(f"more MIMs from {key[0]} to {key[1]} than the drawn tree has units")
                words[1:3] = units[key].pop(0)
                line = " ".join(words)
        if line.lower().startswith(f".ends {CELL}"):
            used = {word.lower() for kept in out for word in kept.split()[1:] if "=" not in word}
            out += series_reduced(tree["lines"], used)
        out.append(line)
    missing = sorted(set(attached) - seen)
    left = sorted(f"{top} to {bottom}" for (top, bottom), nodes in units.items() if nodes)
    if missing or left:
        raise NetlistError("the drawn tree names " + "; ".join(
            ([f"devices that are not in the merged netlist ({', '.join(missing)})"] if missing else [])
            + ([f"more MIM units than extracted ({', '.join(left)})"] if left else [])))
    return "\n".join(out) + "\n"


def rename(text, schematic, tree=None):
    """Merged fingers and varactors of ``text``, each named after its schematic instance."""
    names = Names(schematic_names(schematic), schematic_sizes(schematic))
    text, before, after = merge(text, names)
    text, varactors = merge_varactors(text)
    text = name_varactors(text, names)
    check_sizes(text, schematic_sizes(schematic))
    if tree:
        text = tank_tree(text, tree)

    # a schematic name must not meet an extracted one that was kept
    elements = Counter(line.split()[0].lower() for line in joined_lines(text, comments=False)
                       if line and line[0] in "XxCcRrMm")
    twice = sorted(name for name, count in elements.items() if count > 1)
    if twice:
        raise NetlistError(f"instance names used twice after merging: {', '.join(twice)}")
    return text, before, after, varactors


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--tree", type=Path, help="drawn tank path of each side, from layout/vco_core.py")
    arguments = parser.parse_args()
    try:
        tree = json.loads(arguments.tree.read_text()) if arguments.tree else None
        text, before, after, varactors = rename(arguments.extracted.read_text(), arguments.schematic.read_text(), tree)
    except NetlistError as error:
        return f"{arguments.extracted}: {error}"
    arguments.merged.write_text("* generated by layout/merge_fingers.py from Magic's extraction, parallel fingers merged\n"
                                + text)
    print(f"{before} fingers merged into {after} devices and {varactors} varactor fingers into two instances with m, "
          f"named after the schematic, written to {arguments.merged}")


if __name__ == "__main__":
    sys.exit(main())
