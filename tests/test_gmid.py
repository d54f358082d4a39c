import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadrect import gmid  # noqa: E402


def load_tool():
    spec = importlib.util.spec_from_file_location("gmid_tool", ROOT / "tools" / "gmid.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic_table(directory, kink=False):
    # ekv-like curve: gm/ID = 1 / (n UT) * (1 - exp(-sqrt(ic))) / sqrt(ic)
    vgs = np.linspace(0.01, 1.8, 180)
    inversion = np.exp((vgs - 0.5) / 0.04)
    gm_id = 25 * (1 - np.exp(-np.sqrt(inversion))) / np.sqrt(inversion)
    if kink:
        gm_id[:40] = np.linspace(18, 12, 40)
    id_w = 1e-6 * inversion
    shape = (1, 1, vgs.size)
    table = {name: np.broadcast_to(values, shape).copy() for name, values in
             (("id_w", id_w), ("gm_id", gm_id), ("gm", gm_id * id_w * 10), ("gds", id_w),
              ("cgg_w", np.full_like(vgs, 1e-15)), ("ft", gm_id * id_w * 1e16))}
    np.savez(directory / "nfet_01v8_tt.npz", vgs=vgs, lengths=np.array([0.5]), vds=np.array([0.6]),
             w_um=np.array(10.0), temp=np.array(27.0), **table)
    return vgs, gm_id, id_w


def test_lookup_interpolates_on_the_upper_branch(tmp_path):
    vgs, gm_id, id_w = synthetic_table(tmp_path)
    index = 120
    value = gmid.lookup("sky130_fd_pr__nfet_01v8", 0.5, "tt", gm_id[index], directory=tmp_path)
    assert value == pytest.approx(id_w[index], rel=1e-9)
    between = gmid.lookup("nfet_01v8", 0.5, "tt", 0.5 * (gm_id[100] + gm_id[101]), directory=tmp_path)
    assert id_w[100] < between < id_w[101]


def test_lookup_refuses_extrapolation_and_unknown_lengths(tmp_path):
    synthetic_table(tmp_path)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", 0.5, "tt", 40, directory=tmp_path)
    with pytest.raises(gmid.TableError):
        gmid.lookup("nfet_01v8", 0.3, "tt", 8, directory=tmp_path)
    with pytest.raises(gmid.TableError):
        gmid.lookup("nfet_01v8", 0.5, "ss_cold", 8, directory=tmp_path)


def test_lookup_ignores_a_weak_inversion_kink(tmp_path):
    _, gm_id, _ = synthetic_table(tmp_path, kink=True)
    top = gm_id[40:].max()
    gmid.lookup("nfet_01v8", 0.5, "tt", top - 0.1, directory=tmp_path)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", 0.5, "tt", top + 0.5, directory=tmp_path)


def test_deck_saves_every_device_vector():
    tool = load_tool()
    text = tool.deck("pfet_01v8", "ss_cold", "/opt/pdk")
    assert "sky130.lib.spice ss" in text and ".temp -40" in text
    assert "dc vg 0 -1.8 -0.01" in text
    for index in range(1, len(tool.lengths("pfet_01v8")) + 1):
        assert f"@m.xm{index}.msky130_fd_pr__pfet_01v8[gm]" in text
    nfet = tool.deck("nfet_01v8", "tt", "/opt/pdk")
    assert nfet.count(" sky130_fd_pr__nfet_01v8 w=10") == 2 * len(tool.LENGTHS)
    assert "ad=2.9 as=2.9 pd=20.58 ps=20.58" in nfet


def test_pfet_lvt_starts_at_its_shortest_legal_length():
    tool = load_tool()
    assert tool.lengths("pfet_01v8_lvt") == (0.35, 0.5, 1.0, 2.0)
    assert tool.supplies("pfet_01v8_lvt") == (0.6,)
