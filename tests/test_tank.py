import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tank_ac  # noqa: E402
from baseline_tank import TrapError, baseline_netlist, find_traps  # noqa: E402

CELL_TEXT = (ROOT / "cells" / "vco_tank.spice").read_text()

# trap at, L1/L_eff, Lt/L_eff, Ct/C, Z(f0) in w0 L_eff, Z(3 f0)/Z(f0)
REFERENCE = [
    (1.3, 0.19, 0.33, 1.78, 3.7, 0.39),
    (1.5, 0.25, 0.42, 1.07, 5.0, 0.21),
    (2.0, 0.44, 0.42, 0.60, 6.8, 0.08),
]


@pytest.mark.parametrize("k, l1, lt, ct, z1, ratio", REFERENCE)
def test_trap_values_match_the_reference_table(k, l1, lt, ct, z1, ratio):
    main, trap, capacitor = tank_ac.trap_values(k)
    assert main / tank_ac.L_EFF == pytest.approx(l1, abs=0.005)
    assert trap / tank_ac.L_EFF == pytest.approx(lt, abs=0.005)
    assert capacitor / tank_ac.C_MID == pytest.approx(ct, abs=0.005)
    impedance = abs(tank_ac.tank_impedance(tank_ac.F0, main, trap, capacitor, tank_ac.C_MID))
    third = abs(tank_ac.tank_impedance(3 * tank_ac.F0, main, trap, capacitor, tank_ac.C_MID))
    normal = 2 * 2 * 3.141592653589793 * tank_ac.F0 * tank_ac.L_EFF
    assert impedance / normal == pytest.approx(z1, abs=0.05)
    assert third / impedance == pytest.approx(ratio, abs=0.005)


def test_ind_q8_q_is_8_at_f0_and_3f0():
    for frequency in (tank_ac.F0, 3 * tank_ac.F0):
        impedance = tank_ac.ind_q8_impedance(frequency, 1e-9)
        assert impedance.imag / impedance.real == pytest.approx(8, rel=0.003)


def test_cell_trap_within_one_percent():
    l1, lt, ct = tank_ac.cell_values(CELL_TEXT)
    main, trap, capacitor = tank_ac.trap_values(1.4)
    assert l1 == pytest.approx(main, rel=0.001)
    assert lt == pytest.approx(trap, rel=0.001)
    assert ct == pytest.approx(capacitor, rel=0.01)


def test_baseline_shorts_both_traps():
    netlist = baseline_netlist(CELL_TEXT)
    assert ".subckt vco_tank TP TN" in netlist
    assert "cap_mim" not in netlist
    lines = [line.split() for line in netlist.splitlines() if line.lower().startswith("x")]
    assert sorted(line[1:3] for line in lines) == [["TN", "CT"], ["TP", "CT"]]


def test_baseline_fails_without_traps():
    text = CELL_TEXT.replace("sky130_fd_pr__cap_mim_m3_1", "some_other_cap")
    with pytest.raises(TrapError):
        find_traps(text)
    with pytest.raises(TrapError):
        baseline_netlist(text.replace(".subckt vco_tank", ".subckt other_tank"))


def test_ac_bench_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tank_ac.py"), "--work", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["ind_q8_q_f0"]) == pytest.approx(8, rel=0.003)
    assert float(figures["ind_q8_q_3f0"]) == pytest.approx(8, rel=0.003)
    assert float(figures["formula_error_pct"]) < 0.2
    assert float(figures["cell_mid_f_peak1_mhz"]) == pytest.approx(1600, rel=0.003)
    assert float(figures["cell_mid_f_peak2_mhz"]) == pytest.approx(4800, rel=0.02)
