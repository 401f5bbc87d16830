import math
from typing import NamedTuple

import numpy as np

from .measure import MeasureError

BITS = 10


class Linearity(NamedTuple):
    hits: np.ndarray         # per code
    transitions: np.ndarray  # transition k between codes k-1 and k, k = 1 .. 2**bits - 1, in amplitudes
    dnl: np.ndarray          # codes 1 .. 2**bits - 2, in LSB
    inl: np.ndarray          # transitions 1 .. 2**bits - 1, in LSB from the end-point line
    missing: np.ndarray      # codes 1 .. 2**bits - 2 with no hit


# CODE DENSITY
def histogram(codes, bits=BITS):
    """Hits per output code of a record of integer codes."""
    size = 1 << bits
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"codes must be a non-empty vector, got shape {array.shape}")
    if not np.issubdtype(array.dtype, np.integer):
        raise MeasureError(f"codes must be integers, got {array.dtype}")
    if array.min() < 0 or array.max() >= size:
        raise MeasureError(f"codes must lie in 0 .. {size - 1}, found {array.min()} to {array.max()}")
    return np.bincount(array, minlength=size)


def sine_linearity(hits):
    """DNL and INL from the code density of a sine that overranges both end codes.

    A sine of uniformly spread phase lies below level T with probability 1/2 + asin((T - C)/A)/pi, so
    transition k sits at C - A cos(pi H_k / N), where H_k counts the samples below code k. Offset C and
    amplitude A drop out of DNL and of the end-point INL, so the transitions are kept in units of A.
    """
    counts = np.asarray(hits)
    if counts.ndim != 1 or counts.size < 4 or counts.size & (counts.size - 1):
        raise MeasureError(f"hits must be a vector of 2**bits codes, got shape {counts.shape}")
    if not np.issubdtype(counts.dtype, np.integer):
        raise MeasureError(f"hits must be integer counts, got {counts.dtype}")
    if counts.min() < 0:
        raise MeasureError("hits must not be negative")
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasureError(f"the sine does not overrange both ends (code 0 has {counts[0]} hits,"
                           f" code {counts.size - 1} has {counts[-1]}), so the outer transitions are unknown")

    total = counts.sum()
    below = np.cumsum(counts)[:-1]
    transitions = -np.cos(math.pi * below / total)
    lsb = (transitions[-1] - transitions[0]) / (counts.size - 2)
    dnl = np.diff(transitions) / lsb - 1.0
    inl = (transitions - (transitions[0] + lsb * np.arange(transitions.size))) / lsb
    missing = np.flatnonzero(counts[1:-1] == 0) + 1
    return Linearity(counts, transitions, dnl, inl, missing)


def peak(values, first):
    """Value of largest magnitude and its index counted from first; the earlier one on a tie."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError("peak needs a non-empty vector of finite values")
    index = int(np.argmax(np.abs(array)))
    return float(array[index]), first + index


def figures(result):
    """Printed figures of a linearity record."""
    dnl_worst, dnl_code = peak(result.dnl, 1)
    inl_worst, inl_transition = peak(result.inl, 1)
    inner = result.hits[1:-1]
    return {
        "dnl_max_lsb": float(result.dnl.max()),
        "dnl_min_lsb": float(result.dnl.min()),
        "dnl_worst_lsb": dnl_worst,
        "dnl_worst_code": dnl_code,
        "inl_max_lsb": float(result.inl.max()),
        "inl_min_lsb": float(result.inl.min()),
        "inl_worst_lsb": inl_worst,
        "inl_worst_transition": inl_transition,
        "missing_codes": int(result.missing.size),
        "hits_min": int(inner.min()),
        "hits_mid": int(inner[inner.size // 2]),
    }
