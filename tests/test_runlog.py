import os
import subprocess
import sys

import numpy as np
import pytest

import helpers
from gadrect import runlog
from gadrect.isf_runner import SimulationError, run_batch

BAD = {"bad_no_operating_point": 1e-9, "bad_operating_point": 1e-9, "bad_timestep": 2e-9}
STOP = 2e-9


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    waves, _ = run_batch(folder, {"rc_step": helpers.case("rc_step")}, 1, STOP)
    return folder, waves["rc_step"]


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_run_fails_on_its_log(tmp_path, case):
    # no stop time, so that the log alone must stop the batch
    with pytest.raises(SimulationError):
        run_batch(tmp_path, {case: helpers.case(case)}, 1)
    with pytest.raises(runlog.RunLogError):
        runlog.check_log(tmp_path / f"{case}.log")


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_run_fails_its_batch(tmp_path, case):
    with pytest.raises(SimulationError):
        run_batch(tmp_path, {case: helpers.case(case)}, 1, BAD[case])


def test_good_run_passes(good_run):
    folder, wave = good_run
    runlog.check_log(folder / "rc_step.log")
    assert wave["time"][-1] == pytest.approx(STOP)
    assert wave["v(out)"][-1] == pytest.approx(1.0, abs=1e-6)


def test_missing_and_empty_logs_fail(tmp_path):
    with pytest.raises(runlog.RunLogError):
        runlog.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("\n  \n")
    with pytest.raises(runlog.RunLogError):
        runlog.check_log(tmp_path / "run.log")


def test_recovered_gmin_stepping_passes():
    text = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\nNo. of Data Rows : 1008\n")
    assert runlog.problems(text) == []
    assert runlog.problems(text + "Note: Transient op started\n") == ["Note: Transient op started"]


@pytest.mark.parametrize("text, value", [
    ("6.25p", 6.25e-12), ("400ns", 400e-9), ("1meg", 1e6), ("1MEG", 1e6), ("2m", 2e-3),
    ("3k", 3e3), ("1e-9", 1e-9), ("15", 15.0), ("2.5us", 2.5e-6),
])
def test_spice_number(text, value):
    assert runlog.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "5x", "", "1..2n"])
def test_spice_number_rejects(text):
    with pytest.raises(runlog.RunLogError):
        runlog.spice_number(text)


def test_transient_stop():
    assert runlog.transient_stop("* top\n.tran 1p 400n 0 1p\n.end\n") == pytest.approx(400e-9)
    assert runlog.transient_stop(".control\ntran 6.25p 400ns\n.endc\n") == pytest.approx(400e-9)
    for text in ("* no analysis\n.end\n", "tran 1p 400n\ntran 1p 200n\n", "tran 1p\n"):
        with pytest.raises(runlog.RunLogError):
            runlog.transient_stop(text)


def test_check_reached():
    time = np.linspace(0, 400e-9, 4001)
    runlog.check_reached(time, 400e-9, "top")
    for short in (time[:-1], time[:0], np.append(time[:-1], np.nan)):
        with pytest.raises(runlog.RunLogError):
            runlog.check_reached(short, 400e-9, "top")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(helpers.ROOT / "benches" / "deck_check.py")],
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("case", sorted(BAD))
def test_plain_deck_post_fails_on_bad_log(tmp_path, case):
    with pytest.raises(SimulationError):
        run_batch(tmp_path, {case: helpers.case(case)}, 1)
    (tmp_path / f"{case}.log").rename(tmp_path / "run.log")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr


def test_plain_deck_post(tmp_path, good_run):
    assert post(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text((good_run[0] / "rc_step.log").read_text())
    assert post(tmp_path).returncode == 0


def top_folder(tmp_path, good_run, stop):
    folder, _ = good_run
    (tmp_path / "run.log").write_text((folder / "rc_step.log").read_text())
    (tmp_path / "run.sp").write_text(f"* top\n.control\ntran 10p {stop}\n.endc\n.end\n")
    (tmp_path / "top.raw").write_bytes((folder / "rc_step.raw").read_bytes())
    return tmp_path


def test_top_post_needs_its_stop_time(tmp_path, good_run):
    top_post = helpers.load("benches/top_post.py", "top_post")
    waves, time = top_post.finished_run(top_folder(tmp_path, good_run, "2n"))
    assert time[-1] == pytest.approx(STOP)
    assert set(waves) == {"time", "out", "in"}
    with pytest.raises(SystemExit, match="stopped at"):
        top_post.finished_run(top_folder(tmp_path, good_run, "2.1n"))


def test_top_post_fails_without_raw_or_clean_log(tmp_path, good_run):
    top_post = helpers.load("benches/top_post.py", "top_post")
    folder = top_folder(tmp_path, good_run, "2n")
    (folder / "run.log").write_text("No. of Data Rows : 538\ntran simulation(s) aborted\n")
    with pytest.raises(SystemExit, match="aborted"):
        top_post.finished_run(folder)
    folder = top_folder(tmp_path, good_run, "2n")
    (folder / "top.raw").unlink()
    with pytest.raises(SystemExit, match="no raw file"):
        top_post.finished_run(folder)
