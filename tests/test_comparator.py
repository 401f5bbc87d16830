import numpy as np
import pytest

from sacora.comparator import (COMPARATORS, RANGE, MeasurementError, main, measure, read_table,
                               trip_point, worst_error)

VDD = 1.2
TRIPS = {"1h": 0.1337, "1l": -0.1102, "2h": 0.1251, "2l": -0.1499}


def search(trip, nominal, count=10):
    inputs, decisions = [], []
    value, step = nominal, 0.064
    for _ in range(count):
        decided = value > trip
        inputs.append(value)
        decisions.append(decided)
        value += -step if decided else step
        step /= 2
    return np.array(inputs), np.array(decisions)


RANGE_INPUTS = {
    "rh": [0.5, -0.5, 0.135, 0.115, 0.25, -0.125, 0.135, 0.0, 0.4, -0.25],
    "rl": [-0.115, -0.5, 0.5, -0.135, 0.0, -0.25, -0.115, -0.4, 0.125, -0.135],
}


def step_output(time, edges, levels, delay):
    """Logic output that takes each level a fixed delay after its edge."""
    out = np.full(time.shape, VDD if levels[0] else 0.0)
    for edge, high in zip(edges, levels):
        out[time >= edge + delay] = VDD if high else 0.0
    return out


def write_bench(path, trips, drop=None, delays=None, flip=None):
    delays = delays or {"rh": 0.8e-9, "rl": 1.1e-9}
    time = np.arange(0, 1100e-9, 0.05e-9)
    columns = {"time": time}
    latch_starts = {"v(p1eb)": 55e-9, "v(p2eb)": 5e-9}
    for latch, start in latch_starts.items():
        phase = np.mod(time - start, 100e-9)
        columns[latch] = np.where((time >= start) & (phase < 50e-9), VDD, 0.0)
    for name, (latch, inputs, outputs, nominal) in COMPARATORS.items():
        first = latch_starts[latch] + 100e-9
        values, decided = search(trips[name], nominal)
        diff = np.full(time.shape, nominal)
        out = np.zeros(time.shape)
        for index, (value, high) in enumerate(zip(values, decided)):
            edge = first + index * 100e-9
            diff[time >= edge - 30e-9] = value
            out[time >= edge + 1e-9] = VDD if high else 0.0
        columns[inputs] = diff
        columns[outputs] = out
    for name, (latch, inputs, q, qb, nominal) in RANGE.items():
        edges = 155e-9 + 100e-9 * np.arange(10)
        values = np.array(RANGE_INPUTS[name])
        decided = values > nominal
        if flip and flip[0] == name:
            decided[flip[1]] = not decided[flip[1]]
        diff = np.full(time.shape, values[0])
        for edge, value in zip(edges, values):
            diff[time >= edge - 30e-9] = value
        columns[inputs] = diff
        columns[q] = step_output(time, edges, decided, delays[name])
        columns[qb] = step_output(time, edges, ~decided, delays[name])
    columns["v(vip1h)"] = 0.6 + columns["v(xs1h.diff)"] / 2
    columns["v(xs1h.vip_source)"] = columns["v(vip1h)"].copy()
    kick = (time > 155e-9) & (time < 156e-9)
    columns["v(vip1h)"][kick] += 4e-3
    if drop:
        del columns[drop]
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return path


def test_known_trip_point():
    trip, width = trip_point(*search(0.1337, 0.125))
    assert trip == pytest.approx(0.1337, abs=0.25e-3)
    assert width <= 0.5e-3


def test_negative_trip_point_keeps_its_sign():
    trip, _ = trip_point(*search(-0.0875, -0.125))
    assert trip == pytest.approx(-0.0875, abs=0.25e-3)


def test_inverted_decisions_fail():
    inputs, decisions = search(0.1337, 0.125)
    with pytest.raises(MeasurementError):
        trip_point(inputs, ~decisions)


def test_trip_outside_the_search_fails():
    inputs, decisions = search(0.40, 0.125)
    with pytest.raises(MeasurementError):
        trip_point(inputs, decisions)


@pytest.mark.parametrize("trips, nominals", [
    ([0.130, -0.100], [0.125, -0.125]),
    ([-0.100, 0.130], [-0.125, 0.125]),
])
def test_worst_error_in_both_orders(trips, nominals):
    assert worst_error(trips, nominals) == pytest.approx(0.025)


def test_worst_error_needs_pairs():
    with pytest.raises(MeasurementError):
        worst_error([0.1], [])
    with pytest.raises(MeasurementError):
        worst_error([], [])


def test_bench_file_gives_worst_trip(tmp_path):
    figures = measure(write_bench(tmp_path / "threshold.txt", TRIPS))
    assert figures["error_mv"] == pytest.approx(24.9, abs=0.3)
    assert figures["trip_1h_mv"] == pytest.approx(133.7, abs=0.3)
    assert figures["trip_2l_mv"] == pytest.approx(-149.9, abs=0.3)
    assert figures["kick_mv"] == pytest.approx(4.0, abs=0.1)
    assert figures["range_errors"] == 0
    assert figures["decision_ns"] == pytest.approx(1.1, abs=0.06)


@pytest.mark.parametrize("delays", [
    {"rh": 0.8e-9, "rl": 1.3e-9},
    {"rh": 1.3e-9, "rl": 0.8e-9},
])
def test_slowest_decision_in_both_orders(tmp_path, delays):
    figures = measure(write_bench(tmp_path / "threshold.txt", TRIPS, delays=delays))
    assert figures["decision_ns"] == pytest.approx(1.3, abs=0.06)


def test_wrong_range_decision_sets_the_error(tmp_path):
    # rl decides +0.125 V low; its trip then lies at least 250 mV from -125 mV
    figures = measure(write_bench(tmp_path / "threshold.txt", TRIPS, flip=("rl", 8)))
    assert figures["range_errors"] == 1
    assert figures["error_mv"] == pytest.approx(250.0, abs=0.01)


def test_range_error_outweighs_accurate_searches(tmp_path):
    # the searches all end within 0.3 mV, but rh decides +115 mV high
    trips = {"1h": 0.1252, "1l": -0.1249, "2h": 0.1251, "2l": -0.1252}
    figures = measure(write_bench(tmp_path / "threshold.txt", trips, flip=("rh", 3)))
    assert figures["range_errors"] == 1
    assert figures["error_mv"] == pytest.approx(10.0, abs=0.01)


def test_input_too_close_to_threshold_fails(tmp_path):
    RANGE_INPUTS["rh"][2] = 0.131
    try:
        with pytest.raises(MeasurementError):
            measure(write_bench(tmp_path / "threshold.txt", TRIPS))
    finally:
        RANGE_INPUTS["rh"][2] = 0.135


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
    assert main(["comparator", str(tmp_path / "absent.txt")]) == 1


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure(write_bench(tmp_path / "threshold.txt", TRIPS, drop="v(q2l)"))


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "0 1\n1 2\n2 3\n",
    "time v(a)\n0 1\n1 x\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n1 nan\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "threshold.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path)
