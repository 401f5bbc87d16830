import os
import sys

import numpy as np

from sacora.comparator import MeasurementError, decisions, read_table, trip_point

FILE = "comparators.txt"
STEPS_V = [0.125, 0.024, 0.012, 0.006, 0.003]   # moves after each decision but the last
STEP_TOLERANCE_V = 0.2e-3

# figure: (latch column, input column, Q column, QB column)
COMPARATORS = {
    "s1_vth_high_v": ("v(p1eb)", "v(xs1h.diff)", "v(q1h)", "v(qb1h)"),
    "s1_vth_low_v": ("v(p1eb)", "v(xs1l.diff)", "v(q1l)", "v(qb1l)"),
    "s2_vth_high_v": ("v(p2eb)", "v(xs2h.diff)", "v(q2h)", "v(qb2h)"),
    "s2_vth_low_v": ("v(p2eb)", "v(xs2l.diff)", "v(q2l)", "v(qb2l)"),
}


def check_search(name, values, high):
    """Raise unless the inputs start at 0 V and follow the search's steps against each decision."""
    if values.size != len(STEPS_V) + 1:
        raise MeasurementError(f"{name}: {values.size} decisions where the search makes {len(STEPS_V) + 1}")
    if abs(values[0]) > STEP_TOLERANCE_V:
        raise MeasurementError(f"{name}: the first decision sees {values[0] * 1e3:.2f} mV, not 0 V")
    expected = np.where(high[:-1], -1.0, 1.0) * np.array(STEPS_V)
    moves = np.diff(values)
    wrong = np.nonzero(np.abs(moves - expected) > STEP_TOLERANCE_V)[0]
    if wrong.size:
        index = wrong[0]
        raise MeasurementError(f"{name}: the input moved by {moves[index] * 1e3:.2f} mV after decision "
                               f"{index + 1}, not by {expected[index] * 1e3:.2f} mV")


def thresholds(folder):
    """Trip point of every comparator at its stage's differential input, in volts."""
    table = read_table(os.path.join(folder, FILE))
    missing = {column for entry in COMPARATORS.values() for column in entry} - set(table)
    if missing:
        raise MeasurementError(f"{FILE} lacks {', '.join(sorted(missing))}")
    vdd = table["v(p1eb)"].max()

    figures = {}
    for name, (latch, inputs, q, qb) in COMPARATORS.items():
        _, values, high, garbled = decisions(table, latch, inputs, q, qb, vdd)
        if garbled.any():
            raise MeasurementError(f"{name}: Q equals QB at a decision")
        check_search(name, values, high)
        trip, width = trip_point(values, high)
        if width > STEPS_V[-1] + STEP_TOLERANCE_V:
            raise MeasurementError(f"{name}: bracketed only to {width * 1e3:.2f} mV")
        figures[name] = trip
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = thresholds(folder)
    except MeasurementError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
