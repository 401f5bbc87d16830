import math
import os
import sys

import numpy as np

STAGE_LOOPS = {"pm_stage1_deg": "loop_stage1.txt", "pm_stage2_deg": "loop_stage2.txt"}
CM_LOOPS = ["loop_cm_out1.txt", "loop_cm_first1.txt", "loop_cm_out2.txt", "loop_cm_first2.txt"]


def phase_margin(freq, loop_gain):
    """Phase margin in degrees of loop gain T (closed loop A/(1+T)) at its first downward unity crossing."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop_gain.shape or freq.size < 2:
        raise ValueError("frequency and loop gain must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("loop gain or frequency is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain starts at or below unity")

    # Unwrap upward from the principal value at the lowest point. A loop that starts negative, which
    # means an open-loop pole in the right half plane, then gets the angle from -1 at its crossing.
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.ceil((phase[0] - 180.0) / 360.0)

    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise ValueError("loop gain never crosses unity")
    index = below[0]

    # Interpolate in log magnitude
    log_m = np.log10(magnitude[index - 1 : index + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + crossing_phase


def crossover(freq, loop_gain):
    """Frequency of the first downward unity crossing of |T|."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("loop gain has no downward unity crossing")
    index = below[0]
    log_f = np.log10(freq[index - 1 : index + 1])
    log_m = np.log10(magnitude[index - 1 : index + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    return 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))


def read_loop(path):
    """Read an ngspice wrdata file of one complex vector: frequency, real, imaginary."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def worst(margins):
    """Smallest of several phase margins."""
    margins = list(margins)
    if not margins:
        raise ValueError("no margins")
    if any(not math.isfinite(value) for value in margins):
        raise ValueError("margin is not finite")
    return min(margins)


def main(folder):
    figures = {}
    for name, file_name in STAGE_LOOPS.items():
        figures[name] = phase_margin(*read_loop(os.path.join(folder, file_name)))
    figures["pm_cm_deg"] = worst(phase_margin(*read_loop(os.path.join(folder, file_name))) for file_name in CM_LOOPS)

    # Crossovers and low-frequency gains as design records
    for file_name in list(STAGE_LOOPS.values()) + CM_LOOPS:
        stem = file_name[len("loop_") : -len(".txt")]
        freq, loop_gain = read_loop(os.path.join(folder, file_name))
        figures[f"crossover_{stem}_mhz"] = crossover(freq, loop_gain) / 1e6
        figures[f"low_frequency_gain_{stem}"] = loop_gain[0].real
    return figures


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(2)
    try:
        results = main(folder)
    except (OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in results.items():
        print(f"{key} = {value:.4g}")
