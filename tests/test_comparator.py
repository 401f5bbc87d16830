import numpy as np
import pytest

from sacora.comparator import COMPARATORS, MeasurementError, main, measure, read_table, trip_point, worst_error

VDD = 1.2
TRIPS = {"1h": 0.1337, "1l": -0.1102, "2h": 0.1251, "2l": -0.1539}
FIRST_EDGE = {"v(p1eb)": 55e-9, "v(p2eb)": 5e-9}


def search(trip, nominal, count=5, step=0.024):
    inputs, decisions = [], []
    value = nominal
    for _ in range(count):
        decided = value > trip
        inputs.append(value)
        decisions.append(decided)
        value += -step if decided else step
        step /= 2
    return np.array(inputs), np.array(decisions)


def step_output(time, edges, levels, delay):
    """Logic output that takes each level a fixed delay after its edge."""
    out = np.full(time.shape, VDD if not levels[0] else 0.0)
    for edge, high in zip(edges, levels):
        out[time >= edge + delay] = VDD if high else 0.0
    return out


def write_bench(path, trips, drop=None, delays=None, wrong_check=None, stuck=None, first=0.0):
    delays = delays or {}
    time = np.arange(0, 605e-9, 0.05e-9)
    columns = {"time": time}
    for latch, start in FIRST_EDGE.items():
        phase = np.mod(time - start, 100e-9)
        columns[latch] = np.where((time >= start) & (phase < 51.5e-9), VDD, 0.0)
    for name, (latch, inputs, q, qb, nominal) in COMPARATORS.items():
        edges = FIRST_EDGE[latch] + 100e-9 * np.arange(6)
        values, decided = search(trips[name], nominal)
        values = np.concatenate([[first], values])
        decided = np.concatenate([[nominal < 0], decided])
        if wrong_check == name:
            decided[0] = not decided[0]
        # the input moves to the next value as LATCH falls
        diff = np.full(time.shape, values[0])
        for edge, value in zip(edges, values[1:]):
            diff[time >= edge + 51.5e-9] = value
        columns[inputs] = diff
        delay = delays.get(name, 0.9e-9)
        columns[q] = step_output(time, edges, decided, delay)
        columns[qb] = step_output(time, edges, ~decided, delay)
        if stuck == name:
            columns[qb] = columns[q].copy()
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
    assert trip == pytest.approx(0.1337, abs=1.5e-3)
    assert width <= 3e-3 + 1e-9


def test_negative_trip_point_keeps_its_sign():
    trip, _ = trip_point(*search(-0.0975, -0.125))
    assert trip == pytest.approx(-0.0975, abs=1.5e-3)


def test_inverted_decisions_fail():
    inputs, decisions = search(0.1337, 0.125)
    with pytest.raises(MeasurementError):
        trip_point(inputs, ~decisions)


def test_trip_outside_the_search_fails():
    inputs, decisions = search(0.18, 0.125)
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
    assert figures["error_mv"] == pytest.approx(28.9, abs=1.5)
    assert figures["trip_1h_mv"] == pytest.approx(133.7, abs=1.5)
    assert figures["trip_2l_mv"] == pytest.approx(-153.9, abs=1.5)
    assert figures["kick_mv"] == pytest.approx(4.0, abs=0.1)
    assert figures["check_errors"] == 0
    assert figures["decision_ns"] == pytest.approx(0.9, abs=0.06)


@pytest.mark.parametrize("delays", [
    {"1h": 0.8e-9, "2l": 1.3e-9},
    {"1h": 1.3e-9, "2l": 0.8e-9},
])
def test_slowest_decision_in_both_orders(tmp_path, delays):
    figures = measure(write_bench(tmp_path / "threshold.txt", TRIPS, delays=delays))
    assert figures["decision_ns"] == pytest.approx(1.3, abs=0.06)


@pytest.mark.parametrize("name", ["1h", "2l"])
def test_wrong_check_decision_sets_the_error(tmp_path, name):
    trips = {"1h": 0.1252, "1l": -0.1249, "2h": 0.1251, "2l": -0.1252}
    figures = measure(write_bench(tmp_path / "threshold.txt", trips, wrong_check=name))
    assert figures["check_errors"] == 1
    assert figures["error_mv"] == pytest.approx(125.0, abs=0.01)


def test_first_input_other_than_0_v_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure(write_bench(tmp_path / "threshold.txt", TRIPS, first=0.05))


def test_equal_outputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        measure(write_bench(tmp_path / "threshold.txt", TRIPS, stuck="1l"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
    assert main(["comparator", str(tmp_path / "absent.txt")]) == 1


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure(write_bench(tmp_path / "threshold.txt", TRIPS, drop="v(qb2h)"))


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
