import importlib.util
import shutil
import subprocess
import sys
from collections import defaultdict

import gdstk
import pytest

from helpers import ROOT

LAYERS = {"via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
          "met4": (71, 20), "via4": (71, 44), "met5": (72, 20)}
# each cut joins the metal below to the metal above; met1 and the cuts under it are left out,
# because the pair's gate bars join its drain strips on met1
STACK = {"via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}
BUCKET = 5.0


class Shapes:
    """Rectangles of the upper metals of a GDS, joined where they touch."""

    def __init__(self, path, window):
        library = gdstk.read_gds(str(path))
        top = library.top_level()[0].copy("flat").flatten()
        low, high = window
        self.boxes = {name: [] for name in LAYERS}
        for polygon in top.polygons:
            for name, key in LAYERS.items():
                if (polygon.layer, polygon.datatype) == key:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    if y1 >= low and y0 <= high:
                        self.boxes[name].append((x0, y0, x1, y1))
        self.labels = {(label.layer, label.texttype, label.text): label.origin for label in top.labels}
        self.parent = {}
        self.grids = {name: self.grid(boxes) for name, boxes in self.boxes.items()}
        for name in ("met2", "met3", "met4", "met5"):
            for index, box in enumerate(self.boxes[name]):
                for other in self.touching(name, box):
                    self.join((name, index), (name, other))
        for cut, (lower, upper) in STACK.items():
            for index, box in enumerate(self.boxes[cut]):
                for metal in (lower, upper):
                    for other in self.touching(metal, box):
                        self.join((cut, index), (metal, other))

    @staticmethod
    def grid(boxes):
        found = defaultdict(list)
        for index, (x0, y0, x1, y1) in enumerate(boxes):
            for column in range(int(x0 // BUCKET), int(x1 // BUCKET) + 1):
                for row in range(int(y0 // BUCKET), int(y1 // BUCKET) + 1):
                    found[column, row].append(index)
        return found

    def touching(self, name, box):
        x0, y0, x1, y1 = box
        seen = set()
        for column in range(int(x0 // BUCKET), int(x1 // BUCKET) + 1):
            for row in range(int(y0 // BUCKET), int(y1 // BUCKET) + 1):
                for index in self.grids[name].get((column, row), ()):
                    if index in seen:
                        continue
                    seen.add(index)
                    a = self.boxes[name][index]
                    if a[0] <= x1 and x0 <= a[2] and a[1] <= y1 and y0 <= a[3]:
                        yield index

    def find(self, key):
        while self.parent.get(key, key) != key:
            self.parent[key] = self.parent.get(self.parent[key], self.parent[key])
            key = self.parent[key]
        return key

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[a] = b

    def trunk(self, net):
        """The met5 shape under the net's label."""
        x, y = self.labels[(72, 5, net)]
        for index, box in enumerate(self.boxes["met5"]):
            if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                return self.find(("met5", index))
        raise AssertionError(f"no met5 under the {net} label")

    def strip_reaches(self, strip):
        """The groups that a drain strip reaches through its own via1 cuts and met2 to met5."""
        reached = set()
        for index, cut in enumerate(self.boxes["via1"]):
            if strip[0] <= cut[0] and cut[2] <= strip[2] and strip[1] <= cut[1] and cut[3] <= strip[3]:
                for metal in self.touching("met2", cut):
                    reached.add(self.find(("met2", metal)))
        return reached


def draw(folder, root=ROOT):
    module = load_from(root / "layout" / "vco_core.py", "vco_core_" + root.name)
    core = module.Core(module.parse_spice(root / "cells" / "vco_core.spice"))
    core.draw()
    path = folder / "vco_core.gds"
    core.library.write_gds(str(path))
    return core, path


def load_from(path, name):
    sys.path.insert(0, str(path.parent))
    try:
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(path.parent))
    return module


def open_strips(core, path):
    """Pair drain strips whose own via stack does not reach their net's trunk, or reaches the other one."""
    ys = [strip["box"][1] for strip in core.drain_strips] + [strip["box"][3] for strip in core.drain_strips]
    shapes = Shapes(path, (min(ys) - 20.0, max(ys) + 20.0))
    trunks = {net: shapes.trunk(net) for net in (core.ports["TP"], core.ports["TN"])}
    failed = []
    for strip in core.drain_strips:
        reached = shapes.strip_reaches(strip["box"])
        other = next(net for net in trunks if net != strip["net"])
        if trunks[strip["net"]] not in reached or trunks[other] in reached:
            failed.append(strip)
    return failed


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("layout"))


def test_every_pair_drain_strip_reaches_its_trunk(drawn):
    core, path = drawn
    fingers = sum(int(next(d for d in core.devices if d["name"] == name)["values"]["nf"])
                  for name in ("XMN1", "XMN2", "XMP1", "XMP2"))
    # every second strip of a row is a drain, shared by two fingers
    assert len(core.drain_strips) == fingers // 2
    assert open_strips(core, path) == []


def test_a_dropped_via2_array_is_found(drawn, tmp_path):
    core, _ = drawn
    copy = tmp_path / "copy"
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "cases" / "drop_drain_via2.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    broken, path = draw(tmp_path, copy)

    band = core.drain_bands[0]
    assert broken.drain_bands[0]["box"] == band["box"]
    failed = open_strips(broken, path)
    assert failed
    assert sorted(strip["box"] for strip in failed) == sorted(band["strips"])
