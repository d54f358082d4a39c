#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadrect.netlist import joined_lines  # noqa: E402

CELL = ROOT / "cells" / "vco_tank.spice"
INDUCTOR = "ind_q8"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


class TrapError(ValueError):
    pass


def instance(line):
    """Name, nodes, subcircuit and parameters of an X line."""
    tokens = line.split()
    position = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    parameters = {}
    for token in tokens[position:]:
        key, _, value = token.partition("=")
        parameters[key.lower()] = value
    return tokens[0], tokens[1 : position - 1], tokens[position - 1].lower(), parameters


def subcircuit(text, name="vco_tank"):
    lines = joined_lines(text, comments=False)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise TrapError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise TrapError(f".subckt {name} has no .ends")
    ports = lines[start].split()[2:]
    return ports, lines[start + 1 : end]


def find_traps(text):
    """Each trap as (node pair, inductor line, capacitor lines), one a side.

    A trap is an ind_q8 with one or more MIM instances on the same two nodes.
    Anything other than exactly two such traps raises TrapError.
    """
    ports, body = subcircuit(text)
    inductors, capacitors = {}, {}
    for line in body:
        if not line.lower().startswith("x"):
            continue
        _, nodes, model, _ = instance(line)
        pair = frozenset(node.lower() for node in nodes)
        if model == INDUCTOR and len(pair) == 2:
            inductors.setdefault(pair, []).append(line)
        elif model == CAPACITOR and len(pair) == 2:
            capacitors.setdefault(pair, []).append(line)

    traps = []
    for pair, lines in inductors.items():
        if pair in capacitors:
            if len(lines) != 1:
                raise TrapError(f"{len(lines)} inductors across {sorted(pair)}")
            traps.append((pair, lines[0], capacitors[pair]))
    if len(traps) != 2:
        raise TrapError(f"expected two traps (ind_q8 parallel to cap_mim_m3_1), found {len(traps)}")
    port_set = {port.lower() for port in ports}
    for pair, _, _ in traps:
        if pair <= port_set:
            raise TrapError(f"trap across two ports {sorted(pair)}")
    return traps


def baseline_netlist(text):
    """The vco_tank subcircuit with each trap removed and its two nodes merged."""
    ports, body = subcircuit(text)
    traps = find_traps(text)
    port_set = {port.lower() for port in ports}
    uses = {}
    for pair, _, _ in traps:
        for node in pair:
            uses[node] = uses.get(node, 0) + 1

    # keep the port, else the node the traps share (the centre tap)
    rename = {}
    for pair, _, _ in traps:
        first, second = sorted(pair, key=lambda node: (node in port_set, uses[node], node))
        rename[first] = second

    spelling = {}
    for line in body:
        spelling.update((token.lower(), token) for token in line.split()[1:] if "=" not in token)

    def resolve(node):
        node = node.lower()
        while node in rename:
            node = rename[node]
        return spelling.get(node, node)

    removed = {line for _, inductor, capacitors in traps for line in [inductor, *capacitors]}
    kept = []
    for line in body:
        if not line or line.startswith("*") or line in removed:
            continue
        tokens = line.split()
        if line.lower().startswith("x"):
            _, nodes, _, _ = instance(line)
            tokens[1 : 1 + len(nodes)] = [resolve(node) for node in nodes]
            if len({node.lower() for node in tokens[1 : 1 + len(nodes)]}) < len(nodes):
                raise TrapError(f"shorting the traps shorts {tokens[0]}")
        elif line[0].lower() in "rlc":
            tokens[1:3] = [resolve(node) for node in tokens[1:3]]
        elif not line.startswith("."):
            raise TrapError(f"cannot rewire {line!r}")
        kept.append(" ".join(tokens))
    if not kept:
        raise TrapError("nothing left once the traps are shorted")

    return "\n".join(
        ["* vco_tank with each trap shorted, for the baseline oscillator", "",
         f".subckt vco_tank {' '.join(ports)}", *kept, ".ends vco_tank", ""]
    )


def main():
    parser = argparse.ArgumentParser(description="vco_tank with each trap shorted")
    parser.add_argument("--cell", type=Path, default=CELL)
    parser.add_argument("--out", type=Path, help="file to write (default: standard output)")
    args = parser.parse_args()

    try:
        netlist = baseline_netlist(args.cell.read_text())
    except (OSError, TrapError) as error:
        sys.exit(f"baseline_tank: {args.cell}: {error}")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(netlist)
    else:
        sys.stdout.write(netlist)


if __name__ == "__main__":
    main()
