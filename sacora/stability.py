import math
import os
import sys

import numpy as np

STAGE_LOOPS = {"pm_stage1_deg": "stage1", "pm_stage2_deg": "stage2"}
CM_LOOPS = ["cm_out1", "cm_first1", "cm_out2", "cm_first2"]


def loop_phase_deg(loop_gain):
    """Phase of loop gain T in degrees along the sweep.

    It is unwrapped upward from the principal value at the lowest point. A loop that starts negative, which
    means an open-loop pole in the right half plane, then gets the angle from -1 at its crossing.
    """
    phase = np.degrees(np.unwrap(np.angle(np.asarray(loop_gain, dtype=complex))))
    return phase - 360.0 * np.ceil((phase[0] - 180.0) / 360.0)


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

    phase = loop_phase_deg(loop_gain)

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


def read_pair(path):
    """Read an ngspice wrdata file of two complex vectors on one frequency scale."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 5:
                raise ValueError(f"{path}:{number}: expected 5 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def double_injection(drive_v, driven_v, drive_i, driven_i):
    """Loop gain from a voltage and a current injected at one cut (Middlebrook's double injection).

    The voltage run gives the voltages on the driving side (the amplifier's output) and the driven side
    of the series source, the current run the currents flowing into each side. T = (Tv*Ti - 1)/(Tv + Ti + 2)
    with Tv = -v_drive/v_driven and Ti = i_drive/i_driven holds whatever the impedances on either side.
    """
    arrays = [np.asarray(array, dtype=complex) for array in (drive_v, driven_v, drive_i, driven_i)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise ValueError("the four injection vectors must have one shape")
    if any(np.any(array == 0) for array in (arrays[1], arrays[3])):
        raise ValueError("a driven-side voltage or current is zero")
    voltage_ratio = -arrays[0] / arrays[1]
    current_ratio = arrays[2] / arrays[3]
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_loop(folder, name):
    """Loop gain of one cut from its voltage-injection and current-injection files."""
    freq_v, drive_v, driven_v = read_pair(os.path.join(folder, f"loop_{name}_v.txt"))
    freq_i, drive_i, driven_i = read_pair(os.path.join(folder, f"loop_{name}_i.txt"))
    if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i, rtol=1e-9):
        raise ValueError(f"loop {name}: the two injections were run on different frequencies")
    return freq_v, double_injection(drive_v, driven_v, drive_i, driven_i)


def worst(margins):
    """Smallest of several phase margins."""
    margins = list(margins)
    if not margins:
        raise ValueError("no margins")
    if any(not math.isfinite(value) for value in margins):
        raise ValueError("margin is not finite")
    return min(margins)


def main(folder):
    loops = {name: read_loop(folder, name) for name in list(STAGE_LOOPS.values()) + CM_LOOPS}
    figures = {figure: phase_margin(*loops[name]) for figure, name in STAGE_LOOPS.items()}
    figures["pm_cm_deg"] = worst(phase_margin(*loops[name]) for name in CM_LOOPS)

    # Design records
    for name, (freq, loop_gain) in loops.items():
        figures[f"pm_{name}_deg"] = phase_margin(freq, loop_gain)
        figures[f"crossover_{name}_mhz"] = crossover(freq, loop_gain) / 1e6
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
