import numpy as np
import pytest

from gadrect import switch
from gadrect.measure import MeasurementError, crossings

F0 = 1.6e9
PERIOD = 1 / F0
EXTERNAL = 100.0


def on_ohm(number):
    return 100.0 * number


def off_ohm(number):
    return 1e5 * number


def mixer_run(moves, seed, on=on_ohm, off=off_ohm, bump=None):
    # each switch opens above a threshold of its gate and sees its probe offset through
    # 100 ohm of mixer bias resistors; the gate feedthrough enters both terminals alike
    rng = np.random.default_rng(seed)
    time = np.cumsum(PERIOD / 100 * rng.uniform(0.3, 1.0, 4000))
    phase = 2 * np.pi * F0 * time
    gates = {"lop": 1.7 + 0.3 * np.cos(phase), "lon": 1.7 - 0.3 * np.cos(phase)}
    slopes = {"lop": -0.3 * 2 * np.pi * F0 * np.sin(phase), "lon": 0.3 * 2 * np.pi * F0 * np.sin(phase)}
    wave = {"time": time, "v(lop)": gates["lop"], "v(lon)": gates["lon"],
            "v(xmixer.rfp)": 0.9 + 0 * time, "v(xmixer.rfn)": 0.9 + 0 * time}
    for number, (gate, drain, source, pair) in switch.SWITCHES.items():
        share = np.clip((gates[gate] - 1.5) / 0.5, 0, 1)
        resistance = np.full_like(time, on(number))
        if bump is not None and bump[0] == number:
            _, start, end, factor = bump
            resistance[(time >= start) & (time < end)] *= factor
        conductance = 1 / off(number) + share / resistance
        offset = -switch.OFFSET if pair == moves else switch.OFFSET
        channel = offset / (1 / conductance + EXTERNAL)
        feedthrough = 20e-15 * slopes[gate]
        wave[f"v({drain})"] = wave[f"v({source})"] + channel / conductance
        wave[f"i(v.xmixer.vprobe{number})"] = channel + feedthrough
        wave[f"i(v.xmixer.vsense{number})"] = -channel + feedthrough
    return wave


def parallel(first, second):
    return 1 / (1 / first + 1 / second)


def measured(**options):
    base = mixer_run(None, 1, **options)
    moved = {"lop": mixer_run("lop", 2, **options), "lon": mixer_run("lon", 3, **options)}
    return switch.mixer_switches(base, moved)


def test_reads_known_resistances():
    base = mixer_run(None, 1)
    moved = {"lop": mixer_run("lop", 2), "lon": mixer_run("lon", 3)}
    on, off, gate_shift = switch.mixer_switches(base, moved)
    assert on == pytest.approx(on_ohm(4), rel=1e-3)
    assert off == pytest.approx(off_ohm(1), rel=1e-3)
    assert gate_shift < 1e-4


def test_on_figure_of_wrong_sign_fails_high():
    time = np.linspace(0, 3 * PERIOD, 300, endpoint=False)
    gate = np.cos(2 * np.pi * F0 * time)
    on, off = switch.resistance(time, gate, -0.02 + 0 * time, 1e-4 + 0 * time, PERIOD * np.arange(3))
    assert np.all(np.isinf(on))
    assert off == pytest.approx(200.0)


def test_unmoved_probe_fails():
    base = mixer_run(None, 1)
    with pytest.raises(MeasurementError):
        switch.mixer_switches(base, {"lop": base, "lon": base})


def test_drifting_gate_fails():
    base = mixer_run(None, 1)
    shifted = mixer_run("lop", 2)
    shifted["v(lop)"] = shifted["v(lop)"] + 0.01
    with pytest.raises(MeasurementError):
        switch.mixer_switches(base, {"lop": shifted, "lon": mixer_run("lon", 3)})


@pytest.mark.parametrize("order", [(100, 200, 300, 400), (400, 300, 200, 100), (200, 400, 100, 300)])
def test_worst_switch_whichever_comes_first(order):
    on_table = dict(zip(switch.SWITCHES, order))
    off_table = dict(zip(switch.SWITCHES, 1e5 * np.array(order[::-1]) / 100))
    on, off, _ = measured(on=on_table.get, off=off_table.get)
    worst = order.index(400) + 1
    assert on == pytest.approx(parallel(400, off_table[worst]), rel=1e-3)
    assert off == pytest.approx(1e5, rel=1e-3)


@pytest.mark.parametrize("which", [0, -1])
def test_worst_cycle_whichever_comes_first(which):
    base = mixer_run(None, 1)
    edges = crossings(base["time"], base["v(lop)"] - base["v(lon)"], "rise")[-1 - switch.CYCLES:]
    start, end = (edges[0], edges[1]) if which == 0 else (edges[-2], edges[-1])
    flat = {number: 300.0 for number in switch.SWITCHES}
    on, _, _ = measured(on=flat.get, bump=(2, start, end, 1.5))
    assert on == pytest.approx(parallel(450, off_ohm(2)), rel=1e-3)

    # a worse cycle just before the window must not count
    before = edges[0] - PERIOD
    on, _, _ = measured(on=flat.get, bump=(2, before, edges[0], 3.0))
    assert on == pytest.approx(parallel(300, off_ohm(4)), rel=1e-3)
