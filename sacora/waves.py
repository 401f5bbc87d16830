"""Reading ngspice waveforms and sampling them at clock edges."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise WaveError(f"{path}: the first line is not a header of distinct names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: the first column does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge is rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value need the same length, two points at least")
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if edge == "rise" else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    time, value, instants = np.asarray(time, float), np.asarray(value, float), np.asarray(instants, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value need the same length, two points at least")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("an instant lies outside the record")
    return np.interp(instants, time, value)


def edge_starts(time, clock, edge="fall", share=0.05):
    """Times at which a clock has moved share of its swing away from the rail it leaves.

    A value held by a switch that this clock opens is read here, before the edge kicks it. Each edge is
    found at mid-swing, and its start is the last crossing of the share level before that. The rails are
    taken from the 1st and 99th percentiles, so that overshoot on an edge does not move them.
    """
    if not 0.0 < share < 0.5:
        raise WaveError(f"share must lie between 0 and 0.5, not {share!r}")
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge is rise or fall, not {edge!r}")
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if clock.size < 2 or time.shape != clock.shape:
        raise WaveError("time and clock need the same length, two points at least")
    low, high = np.percentile(clock, [1, 99])
    if not high - low > 0.1 * max(abs(high), abs(low), 1e-12):
        raise WaveError("the clock never moves")
    middles = crossings(time, clock, (low + high) / 2, edge)
    level = high - share * (high - low) if edge == "fall" else low + share * (high - low)
    starts = crossings(time, clock, level, edge)
    found = []
    before = -np.inf
    for middle in middles:
        candidates = starts[(starts > before) & (starts <= middle)]
        if candidates.size == 0:
            raise WaveError(f"the edge at {middle:.4g} s has no start before it")
        found.append(candidates[-1])
        before = middle
    return np.array(found)
