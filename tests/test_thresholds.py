import numpy as np
import pytest

from sacora.comparator import MeasurementError
from sacora.thresholds import COMPARATORS, STEPS_V, main, thresholds

VDD = 1.2
TRIPS = {"s1_vth_high_v": 0.1337, "s1_vth_low_v": -0.1102, "s2_vth_high_v": 0.1251, "s2_vth_low_v": -0.1539}
FIRST_EDGE = {"v(p1eb)": 55e-9, "v(p2eb)": 5e-9}


def search(trip):
    inputs, decided = [0.0], []
    for step in STEPS_V + [None]:
        decided.append(inputs[-1] > trip)
        if step is not None:
            inputs.append(inputs[-1] + (-step if decided[-1] else step))
    return np.array(inputs), np.array(decided)


def step_output(time, edges, levels, delay=0.9e-9):
    out = np.full(time.shape, VDD if not levels[0] else 0.0)
    for edge, high in zip(edges, levels):
        out[time >= edge + delay] = VDD if high else 0.0
    return out


def write_bench(folder, trips, drop=None, swap=None, cycles=None, start=0.0):
    time = np.arange(0, 605e-9, 0.05e-9)
    columns = {"time": time}
    for latch, first in FIRST_EDGE.items():
        phase = np.mod(time - first, 100e-9)
        columns[latch] = np.where((time >= first) & (phase < 51.5e-9), VDD, 0.0)
    for name, (latch, inputs, q, qb) in COMPARATORS.items():
        values, decided = search(trips[name])
        values = values + start
        edges = FIRST_EDGE[latch] + 100e-9 * np.arange(values.size)
        # the input moves to the next value as LATCH falls
        diff = np.full(time.shape, values[0])
        for edge, value in zip(edges, values[1:]):
            diff[time >= edge + 51.5e-9] = value
        columns[inputs] = diff
        columns[q] = step_output(time, edges, decided)
        columns[qb] = step_output(time, edges, ~decided)
        if swap == name:
            columns[q], columns[qb] = columns[qb], columns[q]
    if drop:
        del columns[drop]
    if cycles is not None:
        keep = time < cycles * 100e-9
        columns = {key: value[keep] for key, value in columns.items()}
    names = list(columns)
    with open(folder / "comparators.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[key] for key in names]), fmt="%.9e")
    return folder


def test_known_trip_points(tmp_path):
    figures = thresholds(write_bench(tmp_path, TRIPS))
    assert set(figures) == set(TRIPS)
    for name, trip in TRIPS.items():
        assert figures[name] == pytest.approx(trip, abs=1.5e-3)


def test_moved_threshold_keeps_its_sign(tmp_path):
    trips = dict(TRIPS, s2_vth_low_v=0.1248)
    figures = thresholds(write_bench(tmp_path, trips))
    assert figures["s2_vth_low_v"] == pytest.approx(0.1248, abs=1.5e-3)
    assert figures["s2_vth_high_v"] == pytest.approx(0.1251, abs=1.5e-3)


def test_swapped_outputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        thresholds(write_bench(tmp_path, TRIPS, swap="s1_vth_low_v"))


def test_search_not_from_0_v_fails(tmp_path):
    with pytest.raises(MeasurementError):
        thresholds(write_bench(tmp_path, TRIPS, start=0.01))


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        thresholds(write_bench(tmp_path, TRIPS, cycles=5))


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasurementError):
        thresholds(write_bench(tmp_path, TRIPS, drop="v(qb2l)"))


def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        thresholds(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "comparators.txt").write_text("time v(p1eb)\n0 1\n1 x\n")
    with pytest.raises(MeasurementError):
        thresholds(tmp_path)
