import numpy as np
import pytest

from measure.waveform import WaveformError, average, crossings, read_wrdata


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_wrdata_columns(tmp_path):
    path = write(tmp_path / "w.txt", [(0, 1, 0, 5), (1e-9, 2, 1e-9, 6)])
    time, values = read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(values["a"]) == [1, 2]
    assert list(values["b"]) == [5, 6]


@pytest.mark.parametrize("text", ["0 1 0\n1 2 1\n", "0 1 0 5\n1 x 1 6\n", "0 1 0 5\n1 2 2 6\n", "1 1 1 5\n0 2 0 6\n", ""])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a", "b"])


def test_wrdata_missing(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_crossings_of_a_triangle():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 0, 1, 0.0])
    assert np.allclose(crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.25, "fall"), [1.75, 3.75])


def test_crossings_bad_edge():
    with pytest.raises(WaveformError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert average(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert average(time, 2 * time, 0.5, 1) == pytest.approx(1.5)


def test_average_outside_the_run():
    with pytest.raises(WaveformError):
        average([0, 1], [1, 1], 0.5, 2)
