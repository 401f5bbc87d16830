import math
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "icarus" / "sacora_model_tb.vvp"

STAGE_NAMES = ("gain", "vdac_v", "vos_v", "curve_c2", "curve_c3", "tau_settle_s", "amplify_s",
               "noise_v2", "csample_f", "vth_high_v", "vth_low_v")
NAMES = (("temp_c",)
         + tuple(f"s{stage}_{name}" for stage in (1, 2) for name in STAGE_NAMES)
         + tuple(f"tau_level_v_{i}" for i in range(5))
         + tuple(f"tau_rise_s_{i}" for i in range(5))
         + tuple(f"tau_fall_s_{i}" for i in range(5)))

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
POINTS = 4096


class ParamError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


class Sine(NamedTuple):
    codes: np.ndarray
    w1: float
    w2: float


class Match(NamedTuple):
    res1: np.ndarray
    res2: np.ndarray
    own1: np.ndarray
    own2: np.ndarray


# PARAMETER FILE
def _check_ranges(values, where):
    if values["temp_c"] <= -273.15:
        raise ParamError(f"{where}: temp_c = {values['temp_c']} is below absolute zero")
    for name, value in values.items():
        if name.endswith(("tau_settle_s", "amplify_s", "csample_f")) and value <= 0.0:
            raise ParamError(f"{where}: {name} = {value} must be positive")
        if (name.endswith("noise_v2") or name.startswith(("tau_rise_s_", "tau_fall_s_"))) and value < 0.0:
            raise ParamError(f"{where}: {name} = {value} must not be negative")
    for i in range(1, 5):
        if values[f"tau_level_v_{i}"] <= values[f"tau_level_v_{i - 1}"]:
            raise ParamError(f"{where}: tau_level_v_{i} must lie above tau_level_v_{i - 1}")


def read_params(path):
    """Parameters of the model as a dict, by the rules that sacora_model applies."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"parameter file {path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, text = line.partition("=")
        name, text = name.strip(), text.strip()
        if not equals or not name or not text:
            raise ParamError(f"{path}:{number}: expected name = value, found {line!r}")
        if name not in NAMES:
            raise ParamError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ParamError(f"{path}:{number}: {name} is given twice")
        if not NUMBER.fullmatch(text):
            raise ParamError(f"{path}:{number}: {name} = {text!r} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise ParamError(f"{path}:{number}: {name} = {text} is not finite")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    _check_ranges(values, path)
    return values


def write_params(path, values):
    unknown = sorted(set(values) - set(NAMES))
    missing = [name for name in NAMES if name not in values]
    if unknown or missing:
        raise ParamError(f"parameters do not match the model: unknown {unknown}, missing {missing}")
    checked = {}
    for name in NAMES:
        try:
            value = float(values[name])
        except (TypeError, ValueError):
            raise ParamError(f"{name} = {values[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise ParamError(f"{name} = {value} is not finite")
        checked[name] = value
    _check_ranges(checked, "parameters")
    Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in checked.items()))


# SIMULATION
def _simulate(folder, arguments):
    if not IMAGE.is_file():
        raise ModelError(f"{IMAGE} is missing: run make rtl")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["vvp", "-n", str(IMAGE), *arguments], cwd=folder,
                            capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")


def _lines(path, expected):
    if not path.is_file():
        raise ModelError(f"the model bench wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) != expected:
        raise ModelError(f"{path} has {len(lines)} lines, expected {expected}")
    return lines


def read_sine(path, points=POINTS):
    lines = _lines(Path(path), points + 2)
    weights = {}
    for number, (line, key) in enumerate(zip(lines[:2], ("w1", "w2")), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] != key or not NUMBER.fullmatch(fields[1]):
            raise ModelError(f"{path}:{number}: expected '{key} value', found {line!r}")
        weights[key] = float(fields[1])
    codes = []
    for number, line in enumerate(lines[2:], start=3):
        text = line.strip()
        if not text.isdigit() or int(text) > 1023:
            raise ModelError(f"{path}:{number}: {line!r} is not a 10-bit code")
        codes.append(int(text))
    return Sine(np.array(codes), weights["w1"], weights["w2"])


def read_match(path, count):
    lines = _lines(Path(path), count)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if (len(fields) != 4 or not all(NUMBER.fullmatch(field) for field in fields)
                or fields[2] not in ("-1", "0", "1") or fields[3] not in ("-1", "0", "1")):
            raise ModelError(f"{path}:{number}: expected 'res1 res2 d1 d2', found {line!r}")
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    return Match(table[:, 0], table[:, 1], table[:, 2].astype(int), table[:, 3].astype(int))


def run_sine(params_path, folder, avg=6, seed=1, noise=True):
    """Calibrate at 2**avg samples a step, then convert the coherent sine near Nyquist."""
    if isinstance(avg, bool) or not isinstance(avg, int) or not 0 <= avg <= 15:
        raise ModelError(f"avg must be an integer from 0 to 15, got {avg!r}")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ModelError(f"seed must be an integer, got {seed!r}")
    folder = Path(folder)
    out = folder / "sine.txt"
    out.unlink(missing_ok=True)
    _simulate(folder, ["+mode=sine", f"+params={Path(params_path).resolve()}", f"+out={out.name}",
                       f"+avg={avg}", f"+seed={seed}", f"+noise={int(bool(noise))}"])
    return read_sine(out)


def run_record(params_path, folder, points, signal_bin, dbfs, avg=6, seed=1, noise=True):
    """Calibrate, then convert a coherent sine of signal_bin cycles in points samples.

    The bench drives stage 1 only just before its sampling edges, which gives the codes of run_sine at
    a fraction of its time and lets the sine overrange by up to 1 dB for a code-density record.
    """
    for name, value in (("points", points), ("signal_bin", signal_bin), ("avg", avg), ("seed", seed)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ModelError(f"{name} must be an integer, got {value!r}")
    if not 0 <= avg <= 15:
        raise ModelError(f"avg must lie from 0 to 15, got {avg}")
    if points < 64 or not 0 < signal_bin < points / 2 or math.gcd(int(signal_bin), int(points)) != 1:
        raise ModelError(f"bin {signal_bin} must be prime to {points} points and lie between DC and Nyquist")
    try:
        dbfs = float(dbfs)
    except (TypeError, ValueError):
        raise ModelError(f"dbfs must be a number, got {dbfs!r}") from None
    if not math.isfinite(dbfs) or dbfs > 1.0:
        raise ModelError(f"dbfs must be finite and at most +1 dB, got {dbfs}")
    folder = Path(folder)
    out = folder / "record.txt"
    out.unlink(missing_ok=True)
    _simulate(folder, ["+mode=record", f"+params={Path(params_path).resolve()}", f"+out={out.name}",
                       f"+points={points}", f"+bin={signal_bin}", f"+dbfs={dbfs!r}", f"+avg={avg}",
                       f"+seed={seed}", f"+noise={int(bool(noise))}"])
    return read_sine(out, points)


def run_match(params_path, folder, vin, d1, d2):
    """Residues and own decisions of the model, noise off, with its MDACs taking the given decisions."""
    try:
        vin = np.asarray(vin, dtype=float)
        d1 = np.asarray(d1, dtype=float)
        d2 = np.asarray(d2, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"inputs are not numeric: {error}") from None
    if vin.ndim != 1 or vin.size == 0 or vin.shape != d1.shape or vin.shape != d2.shape:
        raise ModelError(f"vin, d1 and d2 must be equal non-empty vectors, got {vin.shape}, {d1.shape}, {d2.shape}")
    if not np.all(np.isfinite(vin)):
        raise ModelError("vin contains NaN or infinite values")
    for name, decisions in (("d1", d1), ("d2", d2)):
        if not np.all(np.isin(decisions, (-1.0, 0.0, 1.0))):
            raise ModelError(f"{name} must hold -1, 0 or +1")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    forces = folder / "forces.txt"
    forces.write_text("".join(f"{v:.17g} {int(a)} {int(b)}\n" for v, a, b in zip(vin, d1, d2)))
    out = folder / "match.txt"
    out.unlink(missing_ok=True)
    _simulate(folder, ["+mode=match", f"+params={Path(params_path).resolve()}", f"+forces={forces.name}",
                       f"+out={out.name}", "+noise=0"])
    return read_match(out, vin.size)
