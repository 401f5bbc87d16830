import math
import os
import sys

import numpy as np

VREF = 0.5
READ_S = 49e-9          # decisions are read just before the amplify phase ends
RESOLUTION_V = 3.5e-3        # last search step 3 mV
CHECK_V = 0.0           # first decision of every comparator

# (latch column, input column, Q column, QB column, nominal threshold)
COMPARATORS = {
    "1h": ("v(p1eb)", "v(xs1h.diff)", "v(q1h)", "v(qb1h)", VREF / 4),
    "1l": ("v(p1eb)", "v(xs1l.diff)", "v(q1l)", "v(qb1l)", -VREF / 4),
    "2h": ("v(p2eb)", "v(xs2h.diff)", "v(q2h)", "v(qb2h)", VREF / 4),
    "2l": ("v(p2eb)", "v(xs2l.diff)", "v(q2l)", "v(qb2l)", -VREF / 4),
}
KICK_PIN = "v(vip1h)"
KICK_SOURCE = "v(xs1h.vip_source)"
KICK_WINDOW_S = 3e-9


class MeasurementError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or header[0] != "time":
        raise MeasurementError(f"{path} has no header of vector names")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has an unreadable row: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def rising_edges(time, signal, level):
    """Times at which signal crosses level upwards, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def trip_point(inputs, decisions):
    """Trip point and bracket width from inputs and their decisions (true above the trip)."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size == 0 or inputs.size != decisions.size:
        raise MeasurementError("no decisions to bracket the trip point")
    if decisions.all() or not decisions.any():
        raise MeasurementError("every decision has the same sign, so the trip point lies outside the search")
    lower = inputs[~decisions].max()
    upper = inputs[decisions].min()
    if lower >= upper:
        raise MeasurementError(
            f"decisions are not monotonic in the input ({lower:.6f} V low, {upper:.6f} V high)")
    return 0.5 * (lower + upper), upper - lower


def worst_error(trips, nominals):
    """Largest distance of any trip point from its nominal threshold."""
    if len(trips) == 0 or len(trips) != len(nominals):
        raise MeasurementError("trip points and nominal thresholds do not pair up")
    errors = [abs(trip - nominal) for trip, nominal in zip(trips, nominals)]
    if not all(math.isfinite(error) for error in errors):
        raise MeasurementError("a trip point is not finite")
    return max(errors)


def decisions(table, latch, inputs, q, qb, vdd):
    """Input at every LATCH edge and the decision held just before the amplify phase ends."""
    time = table["time"]
    edges = rising_edges(time, table[latch], vdd / 2)
    edges = edges[edges + READ_S <= time[-1]]
    if edges.size < 3:
        raise MeasurementError(f"{latch} rises too few times for a check and a search")
    values = np.interp(edges, time, table[inputs])
    high = np.interp(edges + READ_S, time, table[q]) > vdd / 2
    low = np.interp(edges + READ_S, time, table[qb]) > vdd / 2
    return edges, values, high, high == low


def decision_delays(table, edges, high, q, qb, vdd):
    """LATCH-to-output delays of the decisions that flip the latch."""
    time = table["time"]
    delays = []
    for index in range(1, edges.size):
        if high[index] == high[index - 1]:
            continue
        output = table[q] if high[index] else table[qb]
        crossings = rising_edges(time, output, vdd / 2)
        crossings = crossings[(crossings > edges[index]) & (crossings <= edges[index] + READ_S)]
        if crossings.size == 0:
            raise MeasurementError(f"{q} flips at {edges[index] * 1e9:.1f} ns with no output edge")
        delays.append(crossings[0] - edges[index])
    return delays


def kickback(table, edges):
    time = table["time"]
    difference = np.abs(table[KICK_PIN] - table[KICK_SOURCE])
    worst = 0.0
    for edge in edges:
        window = (time >= edge) & (time <= edge + KICK_WINDOW_S)
        if window.any():
            worst = max(worst, difference[window].max())
    return worst


def measure(path):
    table = read_table(path)
    missing = {column for entry in COMPARATORS.values() for column in entry[:4]}
    missing |= {KICK_PIN, KICK_SOURCE}
    missing -= set(table)
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(sorted(missing))}")
    vdd = table["v(p1eb)"].max()
    figures = {}
    trips, nominals, delays = [], [], []
    check_errors = 0
    implied = 0.0
    for name, (latch, inputs, q, qb, nominal) in COMPARATORS.items():
        edges, values, high, garbled = decisions(table, latch, inputs, q, qb, vdd)
        if garbled.any():
            raise MeasurementError(f"comparator {name} holds Q equal to QB")

        # 0 V check, then the search
        if abs(values[0] - CHECK_V) > 1e-3:
            raise MeasurementError(f"comparator {name} sees {values[0] * 1e3:.1f} mV at its first edge, not 0 V")
        if high[0] != (CHECK_V > nominal):
            check_errors += 1
            implied = max(implied, abs(CHECK_V - nominal))
        trip, width = trip_point(values[1:], high[1:])
        if width > RESOLUTION_V + 1e-6:
            raise MeasurementError(f"comparator {name} is bracketed only to {width * 1e3:.3f} mV")
        figures[f"trip_{name}_mv"] = trip * 1e3
        trips.append(trip)
        nominals.append(nominal)
        delays += decision_delays(table, edges, high, q, qb, vdd)
        if name == "1h":
            figures["kick_mv"] = kickback(table, edges) * 1e3
    if not delays:
        raise MeasurementError("no decision flips a latch, so no delay is measured")

    # A wrong decision at 0 V puts that trip point at least 125 mV from its threshold.
    error = max(worst_error(trips, nominals), implied)
    figures["check_errors"] = check_errors
    figures["decision_ns"] = max(delays) * 1e9
    figures["error_mv"] = error * 1e3
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "threshold.txt")
    try:
        figures = measure(path)
    except MeasurementError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
