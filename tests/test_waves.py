import numpy as np
import pytest

from sacora.waves import WaveError, crossings, edge_starts, read_wrdata, sample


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


def test_edge_starts_before_the_middle_of_each_edge():
    # 1.2 V clock falling from 10 to 11 ns and rising from 20 to 21 ns
    time = np.array([0, 10, 11, 20, 21, 30]) * 1e-9
    clock = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    falls = edge_starts(time, clock, "fall", 0.05)
    rises = edge_starts(time, clock, "rise", 0.05)
    assert falls == pytest.approx([10.05e-9], abs=1e-15)
    assert rises == pytest.approx([20.05e-9], abs=1e-15)
    assert edge_starts(time, clock, "fall", 0.25) == pytest.approx([10.25e-9], abs=1e-15)


@pytest.mark.parametrize("clock, share", [([0.6, 0.6, 0.6, 0.6, 0.6, 0.6], 0.05),
                                          ([1.2, 1.2, 0, 0, 1.2, 1.2], 0.0),
                                          ([1.2, 1.2, 0, 0, 1.2, 1.2], 0.5)])
def test_edge_starts_refuses_a_flat_clock_or_a_bad_share(clock, share):
    with pytest.raises(WaveError):
        edge_starts(np.arange(6) * 1e-9, clock, "fall", share)


def test_edge_starts_ignore_overshoot_and_glitches():
    # Falling edges from 10 to 11 ns and from 30 to 31 ns, a 1.3 V overshoot on the rise at 20 ns and a
    # 0.1 V dip at 25 ns, which is no edge.
    time = np.array([0, 10, 11, 20, 20.1, 20.2, 25, 25.2, 25.4, 30, 31, 40]) * 1e-9
    clock = np.array([1.2, 1.2, 0.0, 0.0, 1.3, 1.2, 1.2, 1.1, 1.2, 1.2, 0.0, 0.0])
    clock = np.interp(np.linspace(0, 40e-9, 4001), time, clock)
    time = np.linspace(0, 40e-9, 4001)
    falls = edge_starts(time, clock, "fall", 0.05)
    assert falls == pytest.approx([10.05e-9, 30.05e-9], abs=2e-12)
