import re

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def parse(text):
    """Subcircuits as {name: (ports, instance lines)} and the top-level instance lines."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif words[0].startswith("x"):
            (current[2] if current else top).append(words)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subckts, top


def instance(words):
    """Instance name, nodes and subcircuit name of an X line (parameters dropped)."""
    bare = [word for word in words if "=" not in word]
    if len(bare) < 3:
        raise NetlistError(f"instance too short: {' '.join(words)}")
    return bare[0], bare[1:-1], bare[-1]


def transistors(text):
    """Every MOS of the flattened netlist as {path: {terminal: flat node}}.

    Flat node names follow ngspice: x1.x2.node inside instances, the top
    level bare, and a port takes the node of its parent.
    """
    subckts, top = parse(text)
    found = {}

    def walk(lines, prefix, mapping):
        for words in lines:
            name, nodes, cell = instance(words)
            flat = [flatten(node, prefix, mapping) for node in nodes]
            if MOS.match(cell):
                if len(flat) != 4:
                    raise NetlistError(f"{prefix}{name}: a MOS needs four terminals")
                found[prefix + name] = dict(zip("dgsb", flat))
            elif cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(flat):
                    raise NetlistError(f"{prefix}{name}: {len(flat)} nodes for {len(ports)} ports of {cell}")
                walk(body, f"{prefix}{name}.", dict(zip(ports, flat)))

    walk(top, "", {})
    if not found:
        raise NetlistError("no MOS in the netlist")
    return found


def flatten(node, prefix, mapping):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix + node
