import re
from dataclasses import dataclass

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def joined_lines(text, comments=True):
    """Netlist lines with continuations joined and case kept, trailing comments too unless ``comments`` is false."""
    lines = []
    for line in text.splitlines():
        if not comments:
            line = line.split(";")[0].split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


VARACTOR = "sky130_fd_pr__cap_var_lvt"


def merge_varactors(text):
    """Parallel varactor instances as one each, with m set to their count.

    m scales every element of the model, its charge source, gate resistance and
    terminal capacitors alike, so one instance with m=N simulates as N parallel
    ones (within 5 kHz of 1580 MHz on the whole circuit) and four times faster
    than sixteen. Returns the text and the number of instances merged.
    """
    kept, groups = [], {}
    for line in joined_lines(text):
        words = line.split("$")[0].split()
        bare = [word for word in words if "=" not in word]
        if not words or words[0][0] not in "Xx" or len(bare) != 5 or bare[-1] != VARACTOR:
            kept.append(line)
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if set(values) != {"w", "l"}:
            raise NetlistError(f"varactor with parameters other than w and l: {line}")
        key = (tuple(bare[1:4]), values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append(bare[0])

    out = []
    for line in kept:
        if isinstance(line, str):
            out.append(line)
            continue
        nodes, width, length = line
        names = groups[line]
        out.append(f"{names[0]} {' '.join(nodes)} {VARACTOR} w={width} l={length} m={len(names)}")
    return "\n".join(out) + "\n", sum(len(names) for names in groups.values())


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


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def channel(self):
        return {self.nodes[0], self.nodes[2]}


@dataclass(frozen=True)
class Role:
    """What a device does in a cell, told by its model and terminal nets.

    ``probe`` is the channel net that a probe goes in series with and
    ``other`` the far end of the channel, in either order on the device. A
    capacitor or resistor has no gate, and its two nets are ``probe`` and
    ``other``.
    """

    model: str
    probe: str
    other: str
    gate: str = None

    def fits(self, device):
        if device.model != self.model.lower():
            return False
        if self.gate is None:
            return set(device.nodes[:2]) == {self.probe.lower(), self.other.lower()}
        return (len(device.nodes) == 4 and device.gate == self.gate.lower()
                and device.channel == {self.probe.lower(), self.other.lower()})


def subcircuit_block(text, cell):
    """(start, end) of the one .subckt ``cell`` ... .ends block in ``text``."""
    block = re.compile(rf"^[ \t]*\.subckt[ \t]+{re.escape(cell)}\b.*?^[ \t]*\.ends\b[^\n]*\n?", re.S | re.M | re.I)
    found = list(block.finditer(text))
    if len(found) != 1:
        raise NetlistError(f"{len(found)} definitions of {cell} in the netlist")
    return found[0].span()


def devices(text, cell):
    """Every kit device directly inside ``cell``, whatever its instance name.

    Extraction flattens a cell and renames its devices, so the name is kept
    only for messages. Nets and models come back in lower case.
    """
    start, end = subcircuit_block(text, cell)
    found = []
    for line in logical_lines(text[start:end])[1:-1]:
        words = line.split()
        if words[0][0] not in "xmcr":
            continue
        bare = [word for word in words if "=" not in word]
        model = bare[-1]
        if not model.startswith("sky130_fd_pr__"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        found.append(Device(words[0], bare[1:-1], model, parameters))
    return found


def drawn_nets(text, cell):
    """{net: the net it stands for} over the plain resistors of ``cell``.

    The merged extraction puts the drawn tank path between each tank pin and
    its devices as plain resistors, so a device of the tank sits on a branch
    node rather than on the pin. Nets joined by such resistors count as the pin
    they hang from (or, with no pin among them, as the shortest name) when a
    role is matched.
    """
    start, end = subcircuit_block(text, cell)
    lines = logical_lines(text[start:end])
    pins = [word.lower() for word in lines[0].split()[2:] if "=" not in word]
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for line in lines[1:-1]:
        words = line.split()
        # the dc paths that hold floating nets go to ground and join nothing
        if words[0][0] != "r" or len(words) < 4 or GROUND & {words[1], words[2]}:
            continue
        first, second = root(words[1]), root(words[2])
        if first != second:
            parent[first] = second
    groups = {}
    for net in parent:
        groups.setdefault(root(net), set()).update({net, root(net)})
    aliases = {}
    for group in groups.values():
        named = [net for net in group if net in pins] or sorted(group, key=lambda net: (len(net), net))
        if len(named) > 1 and named[1] in pins:
            raise NetlistError(f"pins {named[0]} and {named[1]} of {cell} are joined by drawn resistors")
        aliases.update({net: named[0] for net in group})
    return aliases


def find(text, cell, roles):
    """{role name: [Device]} for each of ``roles``, at least one device each, matched on drawn nets."""
    aliases = drawn_nets(text, cell)
    present = devices(text, cell)

    def seen(device):
        return Device(device.name, [aliases.get(net, net) for net in device.nodes], device.model, device.parameters)

    found = {name: [device for device in present if role.fits(seen(device))] for name, role in roles.items()}
    missing = sorted(name for name, group in found.items() if not group)
    if missing:
        raise NetlistError(f"no device of {cell} fits {', '.join(missing)}")
    return found


def capacitance(device):
    """Capacitance of one cap_mim_m3_1 instance, from the kit's 2 fF/um2 and its fringe allowance."""
    if device.model != "sky130_fd_pr__cap_mim_m3_1":
        raise NetlistError(f"{device.name} is a {device.model}, not a MIM")
    try:
        width, length = float(device.parameters["w"]), float(device.parameters["l"])
        count = float(device.parameters.get("m", 1))
    except (KeyError, ValueError):
        raise NetlistError(f"{device.name}: no plain w, l and m in um") from None
    return 2e-15 * (width + 0.15) * (length + 0.15) * count


def named(text, cell, name):
    """Devices of ``cell`` called ``name`` or ``name_N``, the fingers of one schematic device."""
    pattern = re.compile(rf"{re.escape(name.lower())}(_\d+)?")
    group = [device for device in devices(text, cell) if pattern.fullmatch(device.name)]
    if not group:
        raise NetlistError(f"no device of {cell} is named {name}")
    return group


def joining(text, cell, family, nets):
    """Devices of ``cell`` whose model starts with ``family`` and whose two ends are ``nets``, in either order."""
    wanted = {net.lower() for net in nets}
    group = [device for device in devices(text, cell)
             if device.model.startswith(family.lower()) and set(ends(device)) == wanted]
    if not group:
        raise NetlistError(f"no {family} of {cell} joins {' and '.join(nets)}")
    return group


def ends(device):
    """The two nets between which a device's noise current flows: drain and source, or a two-terminal's nodes."""
    if MOS.match(device.model):
        if len(device.nodes) != 4:
            raise NetlistError(f"{device.name}: a MOS needs four terminals")
        return [device.nodes[0], device.nodes[2]]
    return device.nodes[:2]


def terminals(group):
    """Every net that a group of devices touches, in the order first met."""
    return list(dict.fromkeys(net for device in group for net in device.nodes))


def probe_net(group):
    """The end net that every device of a group shares, so that one probe carries the group's current."""
    shared = [net for net in ends(group[0]) if all(net in ends(device) for device in group)]
    if not shared:
        raise NetlistError(f"{', '.join(device.name for device in group)} share no end net")
    return shared[0]


def insert_group_probes(text, cell, groups):
    """Put one 0 V source in series with each group of devices of ``cell``.

    Each device of a group moves its terminal on the group's probe net to a
    new net, which the source joins to the probe net. Returns (netlist,
    {group: (source name, probe net)}).
    """
    owner, moved = {}, {}
    for label, group in groups.items():
        net = probe_net(group)
        moved[label] = net
        for device in group:
            if device.name in owner:
                raise NetlistError(f"{device.name} belongs to both {owner[device.name]} and {label}")
            owner[device.name] = label

    start, end = subcircuit_block(text, cell)
    lines = logical_lines(text[start:end])
    rewritten = [lines[0]]
    for line in lines[1:-1]:
        words = line.split()
        label = owner.get(words[0])
        if label is None:
            rewritten.append(line)
            continue
        net = moved[label]
        device = next(device for device in groups[label] if device.name == words[0])
        position = 1 + device.nodes.index(net) if not MOS.match(device.model) else (1 if words[1] == net else 3)
        words[position] = f"{net}_probe_{label}"
        rewritten.append(" ".join(words))
    for label, net in moved.items():
        rewritten.append(f"vprobe_{label} {net}_probe_{label} {net} 0")
    rewritten.append(lines[-1])
    sources = {label: (f"vprobe_{label}", net) for label, net in moved.items()}
    return text[:start] + "\n".join(rewritten) + "\n" + text[end:], sources


def flat_names(text, path):
    """A function giving the flat ngspice node of a net local to the instance at ``path`` (``xdut.xcore``)."""
    subckts, lines = parse(text)
    prefix, mapping = "", {}
    for name in path.lower().split("."):
        found = [words for words in lines if words[0] == name]
        if len(found) != 1:
            raise NetlistError(f"{len(found)} instances {prefix}{name} in the netlist")
        _, nodes, cell = instance(found[0])
        if cell not in subckts:
            raise NetlistError(f"{prefix}{name}: no definition of {cell}")
        ports, lines = subckts[cell]
        if len(ports) != len(nodes):
            raise NetlistError(f"{prefix}{name}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, [flatten(node, prefix, mapping) for node in nodes]))
        prefix += name + "."
    return lambda net: flatten(net.lower(), prefix, mapping)
