import math
from pathlib import Path

import numpy as np

FULL_SCALE = 1.0              # V differential, peak to peak
LSB = FULL_SCALE / 1024       # 10-bit output LSB
LSB_BE = 1.25 / 4096          # back-end quantizer LSB

COSIM_COLUMNS = ("time_ns", "ready", "b", "d1", "d2", "y", "dout", "w1", "w2",
                 "calhold", "f1en", "f1d", "f2en", "f2d")


class MeasureError(ValueError):
    pass


# INPUT CHECKS
def vectors(*arrays, names, minimum):
    out = []
    for array, name in zip(arrays, names):
        try:
            vector = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric: {error}") from None
        if vector.ndim != 1:
            raise MeasureError(f"{name} must be one-dimensional, got shape {vector.shape}")
        if vector.size < minimum:
            raise MeasureError(f"{name} has {vector.size} points, at least {minimum} needed")
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{name} contains NaN or infinite values")
        out.append(vector)
    lengths = {vector.size for vector in out}
    if len(lengths) != 1:
        detail = ", ".join(f"{name}={vector.size}" for name, vector in zip(names, out))
        raise MeasureError(f"length mismatch: {detail}")
    return out


def _decisions(vector, name):
    if not np.all(np.isin(vector, (-1.0, 0.0, 1.0))):
        bad = vector[~np.isin(vector, (-1.0, 0.0, 1.0))][0]
        raise MeasureError(f"{name} must hold -1, 0 or +1, found {bad}")
    return vector


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise MeasureError(f"{name} must be positive and finite, got {value!r}")
    return number


# RAMP
def ramp_points(n=128, offset=0.5):
    """Differential inputs of the ramp in n equal steps over full scale, each offset into its step."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 2:
        raise MeasureError(f"ramp needs an integer count of at least 2, got {n!r}")
    try:
        offset = float(offset)
    except (TypeError, ValueError):
        raise MeasureError(f"ramp offset is not a number: {offset!r}") from None
    if not 0.0 <= offset < 1.0:
        raise MeasureError(f"ramp offset must lie in [0, 1) of a step, got {offset!r}")
    step = FULL_SCALE / n
    return -FULL_SCALE / 2 + (np.arange(n) + offset) * step


# LINEARITY
def line_error_lsb(vin, y):
    """Distance of each y from the best-fit line over vin, referred to the input in 10-bit LSB, with its sign."""
    vin, y = vectors(vin, y, names=("vin", "y"), minimum=3)
    if np.ptp(vin) == 0.0:
        raise MeasureError("vin does not vary, so no line can be fitted")
    if np.ptp(y) == 0.0:
        raise MeasureError("y does not vary, so it does not follow vin")
    slope, intercept = np.polyfit(vin, y, 1)
    if slope == 0.0:
        raise MeasureError("y does not follow vin (fitted slope is zero)")
    return (y - (slope * vin + intercept)) / slope / LSB


def cal_error_lsb(vin, y):
    """Largest distance of y from its best-fit line, in 10-bit LSB of input."""
    return float(np.max(np.abs(line_error_lsb(vin, y))))


# STAGE GAINS
def fit_residue(v_in, d, v_res):
    """Least-squares fit of v_res = gain*v_in - d*vdac + offset, returns (gain, vdac, offset)."""
    v_in, d, v_res = vectors(v_in, d, v_res, names=("v_in", "d", "v_res"), minimum=4)
    _decisions(d, "d")
    matrix = np.column_stack((v_in, -d, np.ones_like(v_in)))
    if np.linalg.matrix_rank(matrix) < 3:
        raise MeasureError("residue fit is singular: the ramp must cross a decision threshold")
    (gain, vdac, offset), *_ = np.linalg.lstsq(matrix, v_res, rcond=None)
    return float(gain), float(vdac), float(offset)


def direct_weights(gain2, vdac1, vdac2):
    """Weights in back-end codes from the fitted stages, returns (w1, w2)."""
    gain2 = _positive(gain2, "gain2")
    vdac1 = _positive(vdac1, "vdac1")
    vdac2 = _positive(vdac2, "vdac2")
    return gain2 * vdac1 / LSB_BE, vdac2 / LSB_BE


def weight_error_pct(w_digital, w_direct):
    w_direct = _positive(w_direct, "w_direct")
    try:
        w_digital = float(w_digital)
    except (TypeError, ValueError):
        raise MeasureError(f"w_digital is not a number: {w_digital!r}") from None
    if not math.isfinite(w_digital):
        raise MeasureError(f"w_digital is not finite: {w_digital!r}")
    return 100.0 * abs(w_digital - w_direct) / w_direct


def gain_error_pct(gain):
    gain = _positive(gain, "gain")
    return 100.0 * (gain / 2.0 - 1.0)


# CORRECTION
def corrected(b, d1, d2, w1, w2):
    """Y = W1*D1 + W2*D2 + B for each sample, in back-end codes, as the logic corrects it."""
    b, d1, d2 = vectors(b, d1, d2, names=("b", "d1", "d2"), minimum=1)
    _decisions(d1, "d1")
    _decisions(d2, "d2")
    w1 = _positive(w1, "w1")
    w2 = _positive(w2, "w2")
    return b + w1 * d1 + w2 * d2


def calibrated_weights(logic):
    """W1, W2 and the time in ns of the logic's first record with ready set."""
    try:
        ready, w1, w2, time_ns = (np.asarray(logic[name], dtype=float) for name in ("ready", "w1", "w2", "time_ns"))
    except KeyError as error:
        raise MeasureError(f"logic record has no column {error}") from None
    if not ready.size == w1.size == w2.size == time_ns.size:
        raise MeasureError("logic record columns differ in length")
    done = np.nonzero(ready == 1)[0]
    if done.size == 0:
        raise MeasureError("the calibration never reported ready")
    first = done[0]
    return float(w1[first]), float(w2[first]), float(time_ns[first])


# MODEL AGREEMENT
def residue_match_mv(model, transistor):
    """Largest difference between two residue records, sample by sample, in mV."""
    model, transistor = vectors(model, transistor, names=("model", "transistor"), minimum=1)
    return float(np.max(np.abs(model - transistor)) * 1e3)


def decision_mismatches(own1, own2, d1, d2):
    """Samples where the model's own decision of either stage differs from the transistors'."""
    own1, own2, d1, d2 = vectors(own1, own2, d1, d2, names=("own1", "own2", "d1", "d2"), minimum=1)
    for vector, name in ((own1, "own1"), (own2, "own2"), (d1, "d1"), (d2, "d2")):
        _decisions(vector, name)
    return int(np.count_nonzero((own1 != d1) | (own2 != d2)))


# COSIMULATION LOG
def read_cosim_log(path):
    """Columns of the calibration logic's log as float arrays, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"cosimulation log {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"cosimulation log {path} is empty")

    header = tuple(lines[0].split())
    if header != COSIM_COLUMNS:
        raise MeasureError(f"{path}:1: header {' '.join(header) or '(blank)'} "
                           f"is not {' '.join(COSIM_COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COSIM_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, "
                               f"expected {len(COSIM_COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in {line!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"cosimulation log {path} has a header but no samples")

    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(COSIM_COLUMNS)}
