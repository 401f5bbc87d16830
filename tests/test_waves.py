import numpy as np
import pytest

from sacora.waves import WaveError, crossings, read_wrdata, sample


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    waves = read_wrdata(write(tmp_path, "time v(A) v(b)\n0 1 2\n1e-9 3 4\n"))
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(a)"].tolist() == [1, 3]
    assert waves["time"][1] == 1e-9


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "0 1\n1 2\n2 3\n",
    "time v(a)\n0 1\n1 x\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n1 1\n0 2\n",
    "time v(a)\n0 1\n1 nan\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt")


def test_crossings_tell_edges_apart():
    time = np.arange(0, 10.0)
    value = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], float)
    assert crossings(time, value, 0.5, "rise").tolist() == [1.5, 5.5]
    assert crossings(time, value, 0.5, "fall").tolist() == [3.5, 7.5]
    with pytest.raises(WaveError):
        crossings(time, value, 0.5, "both")


def test_crossing_interpolates_between_points():
    assert crossings([0, 4], [0, 2], 0.5, "rise").tolist() == [1.0]


def test_sample_interpolates_and_refuses_outside():
    assert sample([0, 2], [0, 4], [0.5, 1.5]).tolist() == [1.0, 3.0]
    with pytest.raises(WaveError):
        sample([0, 2], [0, 4], [2.5])
