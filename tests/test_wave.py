import numpy as np
import pytest

from gadrect.wave import WaveformError, read_wrdata

GOOD = """ time                   v(tp)                  v(tn)
 1.000000000000000e-12  9.000000000000000e-01  8.000000000000000e-01
 2.000000000000000e-12  9.500000000000000e-01  7.500000000000000e-01
 4.000000000000000e-12  1.000000000000000e+00  7.000000000000000e-01
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))
    assert list(waves) == ["time", "v(tp)", "v(tn)"]
    assert np.allclose(waves["time"], [1e-12, 2e-12, 4e-12], rtol=0, atol=1e-27)
    assert np.allclose(waves["v(tn)"], [0.8, 0.75, 0.7])


def test_selects_requested_vectors(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD), ["V(TN)"])
    assert list(waves) == ["time", "v(tn)"]


def test_keeps_sixteen_digits(tmp_path):
    text = " time v(a)\n 2.500000000000001e-07 1.0\n 2.500000000000002e-07 2.0\n"
    waves = read_wrdata(write(tmp_path, text))
    assert waves["time"][1] - waves["time"][0] == pytest.approx(1e-22, rel=0.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(tp)\n",
    " 1e-12 0.9\n 2e-12 0.95\n",
    " time v(tp) time v(tn)\n 1e-12 0.9 1e-12 0.8\n",
    GOOD.replace("7.500000000000000e-01\n", "\n"),
    GOOD.replace("9.500000000000000e-01", "9.5O0000000000000e-01"),
    GOOD.replace("9.500000000000000e-01", "nan"),
    GOOD.replace(" 4.000000000000000e-12", " 1.500000000000000e-12"),
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, text))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, GOOD), ["v(tp)", "v(tail)"])
