import numpy as np
import pytest

import helpers
from gadrect import raw
from gadrect.isf_runner import run_batch

STOP = 2e-9


@pytest.fixture(scope="module")
def blob(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_batch(folder, {"rc_step": helpers.case("rc_step")}, 1, STOP)
    return (folder / "rc_step.raw").read_bytes()


def data_start(blob):
    return blob.index(b"Binary:\n") + len(b"Binary:\n")


def test_reads_ngspice_raw(tmp_path, blob):
    (tmp_path / "good.raw").write_bytes(blob)
    waves = raw.read_raw(tmp_path / "good.raw")
    assert set(waves) == {"time", "out", "in"}
    assert waves["time"][0] == 0 and waves["time"][-1] == pytest.approx(STOP)
    assert np.all(np.diff(waves["time"]) > 0)
    assert waves["in"][-1] == pytest.approx(1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no raw file"):
        raw.read_raw(tmp_path / "top.raw")


@pytest.mark.parametrize("cut", [8, 1, 24 * 50])
def test_truncated_file_fails(tmp_path, blob, cut):
    (tmp_path / "short.raw").write_bytes(blob[:-cut])
    with pytest.raises(raw.RawError, match="expected"):
        raw.read_raw(tmp_path / "short.raw")


def test_file_cut_in_its_header_fails(tmp_path, blob):
    (tmp_path / "header.raw").write_bytes(blob[: data_start(blob) - 20])
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "header.raw")


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_value_fails(tmp_path, blob, value):
    data = np.frombuffer(blob, dtype="<f8", offset=data_start(blob)).copy()
    data[len(data) // 2] = value
    (tmp_path / "poisoned.raw").write_bytes(blob[: data_start(blob)] + data.tobytes())
    with pytest.raises(raw.RawError, match="non-finite"):
        raw.read_raw(tmp_path / "poisoned.raw")


def test_no_points_fails(tmp_path, blob):
    header = blob[: data_start(blob)].decode("latin-1")
    points = next(line for line in header.splitlines() if line.startswith("No. Points:"))
    (tmp_path / "empty.raw").write_bytes(header.replace(points, "No. Points: 0").encode("latin-1"))
    with pytest.raises(raw.RawError, match="no points"):
        raw.read_raw(tmp_path / "empty.raw")
