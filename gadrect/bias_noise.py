import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gadrect.isf_runner import SimulationError, run_batch
from gadrect.raw import RawError, read_raw

# The weighted outputs are written in MHz, so that their operating points stay in the
# hundreds of volts rather than near 1e8, where the solver's tolerances lose their meaning.
UNIT = 1e6

LABEL = re.compile(r"[a-z][a-z0-9_]*")


@dataclass
class WeightedNoise:
    """Noise of a weighted sum of control nodes and of each of its parts.

    ``density`` maps an output ("weighted" or a part's label) to its density
    (Hz^2/Hz) at each frequency, ``elements`` maps it to each noisy element's
    own share of that density, keyed by the element's flat path
    (xdut.xcore.xmref.msky130_fd_pr__nfet_01v8). ``gain`` is the magnitude of
    the weighted sum per unit of the noise input source at each frequency, and
    ``transfers`` the signed dc transfer of each source asked for, both in Hz
    per unit of that source.
    """

    frequencies: np.ndarray
    density: dict
    elements: dict
    gain: np.ndarray
    transfers: dict

    def of(self, prefixes, output="weighted"):
        """Summed density of the elements under any instance path in ``prefixes``."""
        prefixes = [prefix.lower() for prefix in prefixes]
        if not prefixes:
            raise SimulationError("no instance path given")
        found = [name for name in self.elements[output] if any(within(name, prefix) for prefix in prefixes)]
        if not found:
            raise SimulationError(f"no noisy element under {', '.join(prefixes)}")
        return sum(self.elements[output][name] for name in found)


def within(name, prefix):
    return name == prefix or name.startswith(prefix + ".")


def weighted_noise(netlist, header, parts, frequencies, folder, source, transfers=(), name="weighted_noise"):
    """Noise of sum(weight * v(node)) over every part of ``parts``, from .noise runs.

    ``parts`` maps a label to {node: weight in Hz/V}. One session runs .noise
    of the weighted sum and of each part at each of ``frequencies``, with
    ``source`` (which must carry an ac value in ``netlist``) as the noise
    input, and a dc transfer of the weighted sum from each source in
    ``transfers``. Because one output carries every path, the paths' own
    filters apply at each frequency and their correlation is kept.
    """
    if not parts:
        raise SimulationError("no weighted part")
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise SimulationError(f"frequencies {frequencies} are not all positive")

    lines = [f"* {name}", header, netlist]
    for label, weights in parts.items():
        if not LABEL.fullmatch(label) or label == "weighted":
            raise SimulationError(f"part label {label!r} is not a plain lower-case name")
        if not weights:
            raise SimulationError(f"part {label} weighs no node")
        for node, weight in weights.items():
            if not np.isfinite(weight) or weight == 0:
                raise SimulationError(f"part {label}: weight {weight} on {node}")
        terms = " + ".join(f"({weight / UNIT:.12e})*v({node})" for node, weight in weights.items())
        lines.append(f"bpart_{label} part_{label} 0 v = {terms}")
    lines.append("bweighted weighted 0 v = " + " + ".join(f"v(part_{label})" for label in parts))

    outputs = ["weighted", *parts]
    lines += [".control", "set num_threads=1", "set sqrnoise", "option sparse"]
    files = {}
    for output in outputs:
        node = output if output == "weighted" else f"part_{output}"
        for column, hertz in enumerate(frequencies):
            files[output, column] = f"{name}_{output}_{column}.raw"
            lines += [f"noise v({node}) {source} lin 1 {hertz:.9e} {hertz:.9e} 1", "setplot noise1",
                      f"write {files[output, column]}", "destroy all"]
    lines += transfer_lines({item: ("weighted", item) for item in transfers}, [source])
    lines += [".endc", ".end", ""]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file in files.values():
        (folder / file).unlink(missing_ok=True)
    run_batch(folder, {name: "\n".join(lines)}, 1)

    def read(file):
        try:
            return read_raw(folder / file)
        except RawError as error:
            raise SimulationError(f"{error}, see {folder / name}.log") from None

    density, elements = {}, {}
    gain = np.empty(len(frequencies))
    for output in outputs:
        density[output] = np.empty(len(frequencies))
        elements[output] = {}
        for column in range(len(frequencies)):
            vectors = read(files[output, column])
            density[output][column] = vectors["onoise_spectrum"][0] * UNIT ** 2
            for element, value in element_densities(vectors).items():
                elements[output].setdefault(element, np.zeros(len(frequencies)))[column] = value * UNIT ** 2
            if output == "weighted":
                input_density = vectors["inoise_spectrum"][0]
                ratio = vectors["onoise_spectrum"][0] / input_density if input_density > 0 else 0.0
                gain[column] = np.sqrt(ratio) * UNIT
    found = {item: value * UNIT for item, value in read_transfers(folder / f"{name}.log", transfers).items()}
    return WeightedNoise(frequencies, density, elements, gain, found)


def element_densities(vectors):
    """Each element's total output density from a noise1 plot, its parts (thermal, 1overf, id) left out.

    ngspice names them onoise_r.x1.r2 and onoise_r.x1.r2_thermal in its own
    plots but onoise.m.x1.m1 and onoise.m.x1.m1.id in a raw file.
    """
    names = {key[len("onoise") + 1:] for key in vectors
             if re.match(r"onoise[._]", key) and key != "onoise_spectrum"}
    totals = [name for name in names
              if not any(name.startswith(other) and name[len(other)] in "._" for other in names if other != name)]
    result = {}
    for name in totals:
        path = re.sub(r"^[a-z]\.", "", name)
        key = next(key for key in (f"onoise_{name}", f"onoise.{name}") if key in vectors)
        result[path] = result.get(path, 0.0) + float(vectors[key][0])
    return result


# ngspice's .tf fails on the kit's devices, so a dc transfer is an ac one at a
# frequency far below every bias pole, whose imaginary part must be negligible
SLOW = 1e-6


def transfer_lines(requests, others=()):
    """Control lines of an ac run at SLOW for each request, {label: (node, source)}, one source driven at a time."""
    sources = list(dict.fromkeys([*others, *(item for _, item in requests.values())]))
    lines = [f"alter {item} acmag = 0" for item in sources]
    for index, (node, item) in enumerate(requests.values()):
        lines += [f"alter {item} acmag = 1", f"ac lin 1 {SLOW:g} {SLOW:g}", f"let transfer{index} = v({node})",
                  f"print real(transfer{index}) imag(transfer{index})", "destroy all", f"alter {item} acmag = 0"]
    return lines


def read_transfers(log, labels):
    """{label: transfer} from the lines that transfer_lines printed, in the order of ``labels``."""
    text = Path(log).read_text(errors="replace")
    found = {}
    for index, label in enumerate(labels):
        parts = [re.search(rf"^{kind}\(transfer{index}\)\s*=\s*(\S+)", text, re.M) for kind in ("real", "imag")]
        if not all(parts):
            raise SimulationError(f"no transfer for {label} in {log}")
        real, imaginary = (float(part.group(1)) for part in parts)
        if not np.isfinite(real) or abs(imaginary) > 1e-3 * abs(real):
            raise SimulationError(f"transfer for {label} is {real} + {imaginary}j, not a dc one")
        found[label] = real
    return found


def dc_transfers(netlist, header, requests, folder, name="dc_transfer", others=()):
    """Signed dc transfer of each request, {label: (output node, source)}, in volts per unit of the source.

    Sources in ``others`` carry an ac value in ``netlist`` and are set to zero.
    """
    if not requests:
        raise SimulationError("no transfer asked")
    lines = [f"* {name}", header, netlist, ".control", "set num_threads=1", "option sparse",
             *transfer_lines(requests, others), ".endc", ".end", ""]
    run_batch(folder, {name: "\n".join(lines)}, 1)
    return read_transfers(Path(folder) / f"{name}.log", list(requests))
