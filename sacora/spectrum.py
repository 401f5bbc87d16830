import math

import numpy as np

from .measure import MeasureError, vectors

MINIMUM_POINTS = 64
HARMONICS = range(2, 10)
# A coherent record keeps the signal in its own bin. Either neighbour more than this far above the median
# noise bin shows leakage from a signal that does not complete a whole number of cycles.
LEAKAGE_RATIO = 100.0
# Neighbours this far below the signal count as clean whatever the floor, for records with no noise.
CLEAN_RATIO = 1e-12


def _power(codes, signal_bin):
    (record,) = vectors(codes, names=("record",), minimum=MINIMUM_POINTS)
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise MeasureError(f"signal bin must be an integer, got {signal_bin!r}")
    points = record.size
    if not 1 < signal_bin < points // 2 - 1:
        raise MeasureError(f"signal bin {signal_bin} must lie inside 2 .. {points // 2 - 2} for {points} points")

    # One-sided power per bin, DC left out
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:(points + 1) // 2] *= 2.0
    power[0] = 0.0

    signal = power[signal_bin]
    others = np.delete(power, [0, signal_bin])
    if signal <= 0.0 or signal < others.max():
        raise MeasureError(f"bin {signal_bin} is not the largest in the record")
    floor = np.median(power[1:])
    for neighbour in (signal_bin - 1, signal_bin + 1):
        if power[neighbour] > CLEAN_RATIO * signal and power[neighbour] > LEAKAGE_RATIO * floor:
            raise MeasureError(f"energy next to bin {signal_bin} ({10 * math.log10(power[neighbour] / signal):.1f} dBc):"
                               " the record is not coherent")
    return power


def harmonic_bins(signal_bin, points):
    """Bins of harmonics 2 to 9 folded into the first Nyquist zone, without DC and the signal bin."""
    bins = set()
    for order in HARMONICS:
        folded = order * signal_bin % points
        folded = min(folded, points - folded)
        if folded not in (0, signal_bin):
            bins.add(folded)
    return sorted(bins)


def _ratio_db(signal, noise):
    if noise <= 0.0:
        raise MeasureError("the record holds no noise or distortion, so the ratio is unbounded")
    return 10.0 * math.log10(signal / noise)


def sndr_db(codes, signal_bin):
    power = _power(codes, signal_bin)
    return _ratio_db(power[signal_bin], np.delete(power, [0, signal_bin]).sum())


def snr_db(codes, signal_bin):
    power = _power(codes, signal_bin)
    excluded = [0, signal_bin] + harmonic_bins(signal_bin, len(codes))
    return _ratio_db(power[signal_bin], np.delete(power, excluded).sum())


def sfdr_db(codes, signal_bin):
    power = _power(codes, signal_bin)
    spurs = np.delete(power, [0, signal_bin])
    return _ratio_db(power[signal_bin], spurs.max())


def enob(codes, signal_bin):
    return (sndr_db(codes, signal_bin) - 1.76) / 6.02
