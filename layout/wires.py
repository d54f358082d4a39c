"""Wire and cut resistance of sky130A, from the kit's own models and corner parameters."""

import math
import os
import re
from pathlib import Path

KIT = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined"))

# layer or cut of the drawing, and the kit model that gives its resistance
MODELS = {
    "li": "sky130_fd_pr__res_generic_l1", "met1": "sky130_fd_pr__res_generic_m1",
    "met2": "sky130_fd_pr__res_generic_m2", "met3": "sky130_fd_pr__res_generic_m3",
    "met4": "sky130_fd_pr__res_generic_m4", "met5": "sky130_fd_pr__res_generic_m5",
    "mcon": "mrcl1", "ndiff": "mrcn", "pdiff": "mrcp", "poly": "mrcp1",
    "via1": "mrcvia", "via2": "mrcvia2", "via3": "mrcvia3", "via4": "mrcvia4",
}

# parameter files of each corner that the tree is reported at, and its temperature
CORNERS = {
    "tt": (("continuous/parameters_res_nom.spice", "rescap/res_typical__cap_typical.spice"), 27.0),
    "ss_cold": (("continuous/parameters_res_high.spice", "rescap/res_high__cap_high.spice"), -40.0),
}
NOMINAL_TEMPERATURE = 27.0   # ngspice ignores the kit's tref, so its models take 27 C


class KitError(ValueError):
    pass


def _number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpf]?)", text.strip().lower())
    if not match:
        raise KitError(f"no number in '{text}'")
    return float(match[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]


def _parameters(text):
    """Plain .param values of a kit file; a corner expression {a+corner_factor*b} + mismatch gives a+b."""
    values = {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            value = value.strip("{}")
            corner = re.fullmatch(r"\s*([-+\d.e]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.e]+)\s*", value)
            try:
                values[name.lower()] = sum(map(float, corner.groups())) if corner else _number(value)
            except (KitError, ValueError):
                continue
    return values


def _models(text):
    """{model: {key: expression}} of the kit's resistor models."""
    found = {}
    for match in re.finditer(r"^\.model\s+(\S+)\s+r\s+(.*)$", text, re.M | re.I):
        keys = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[2]))
        found[match[1].lower()] = {key.lower(): value.strip("{}\"") for key, value in keys.items()}
    return found


class Kit:
    def __init__(self, root=KIT):
        text = (root / "continuous" / "models_resistors.spice").read_text()
        self.models = _models(text)
        self.shared = _parameters(text)
        self.corners = {}
        for corner, (files, temperature) in CORNERS.items():
            values = dict(self.shared)
            for name in files:
                values.update(_parameters((root / name).read_text()))
            self.corners[corner] = (values, temperature)
        for layer, model in MODELS.items():
            if model not in self.models:
                raise KitError(f"the kit has no model {model} for {layer}")

    def evaluate(self, expression, values):
        names = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression))
        unknown = sorted(name for name in names if name.lower() not in values)
        if unknown:
            raise KitError(f"unknown parameter {', '.join(unknown)} in '{expression}'")
        names = {name: values[name.lower()] for name in names}
        return eval(expression, {"__builtins__": {}}, names)

    def expression(self, layer, width=None, length=None, count=1):
        """The resistance as an ngspice expression of the kit's parameters, and its temperature coefficients."""
        model = self.models[MODELS[layer]]
        if "rsh" in model:
            if not (width and length):
                raise KitError(f"{layer} needs a width and a length")
            text = f"{model['rsh']}*{length:.6g}/({width:.6g}-2e6*({model['dw']}))/{count}"
        else:
            text = f"{model['res']}/{count}"
        return text, model["tc1"], model["tc2"]

    def value(self, layer, width=None, length=None, count=1, corner="tt"):
        values, temperature = self.corners[corner]
        text, tc1, tc2 = self.expression(layer, width, length, count)
        delta = temperature - NOMINAL_TEMPERATURE
        return self.evaluate(text, values) * (1 + self.evaluate(tc1, values) * delta + self.evaluate(tc2, values) * delta ** 2)

    def line(self, name, a, b, layer, width=None, length=None, count=1):
        """An ideal resistor that takes the kit's value at every corner and temperature.

        The value written is the typical one; scale carries the corner's sheet, width bias
        and cut resistance, and tc1 and tc2 the kit's temperature coefficients, so that the
        element equals the kit's model at every corner.
        """
        text, tc1, tc2 = self.expression(layer, width, length, count)
        typical = self.evaluate(text, self.corners["tt"][0])
        if not math.isfinite(typical) or typical <= 0:
            raise KitError(f"{name}: {layer} gives {typical} ohm")
        return f"{name} {a} {b} {typical:.6g} tc1={{{tc1}}} tc2={{{tc2}}} scale={{{text}/{typical:.6g}}}"
