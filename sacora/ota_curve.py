"""Opamp input against differential output level, as a cubic for the stage model."""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import post
from .waves import WaveError, read_wrdata

SPAN = 0.5
WAVES = "ota_curve.txt"
OPAMPS = (1, 2)
MINIMUM_POINTS = 12


class CurveError(ValueError):
    pass


class Curve(NamedTuple):
    gain_db: float        # at vod = 0, from the local slope
    offset_v: float       # input at vod = 0 of the fit
    c1: float
    c2: float             # 1/V
    c3: float             # 1/V^2
    residual_v: float     # largest distance of a point from the fit, in input volts


def read_curve(folder):
    """Swept differential input and both differential outputs, as arrays vid, vod1, vod2."""
    waves = read_wrdata(Path(folder) / WAVES)
    missing = [name for name in ("vid", "vod1", "vod2") if name not in waves]
    if missing:
        raise CurveError(f"{WAVES} has no column {', '.join(missing)}")
    return waves["vid"], waves["vod1"], waves["vod2"]


def fit_curve(vid, vod, span=SPAN):
    """Least-squares fit of vid = c0 + c1*vod + c2*vod^2 + c3*vod^3 over |vod| <= span."""
    try:
        vid, vod = np.asarray(vid, dtype=float), np.asarray(vod, dtype=float)
        span = float(span)
    except (TypeError, ValueError) as error:
        raise CurveError(f"input and output must be numeric: {error}") from None
    if vid.ndim != 1 or vid.shape != vod.shape:
        raise CurveError(f"input and output must be vectors of one length, got {vid.shape} and {vod.shape}")
    if not math.isfinite(span) or span <= 0:
        raise CurveError(f"the span must be positive, not {span}")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(vod))):
        raise CurveError("the curve holds a value that is not finite")
    if vid.size < MINIMUM_POINTS or np.any(np.diff(vid) <= 0):
        raise CurveError(f"the input must rise through {MINIMUM_POINTS} points at least")
    if vod.min() > -span or vod.max() < span:
        raise CurveError(f"the output spans {vod.min():.3f} to {vod.max():.3f} V, not +-{span} V")

    # FITTED SPAN
    inside = np.abs(vod) <= span
    first, last = np.nonzero(inside)[0][[0, -1]]
    if not np.all(inside[first:last + 1]):
        raise CurveError(f"the output leaves +-{span} V and comes back")
    if np.any(np.diff(vod[first:last + 1]) <= 0):
        raise CurveError("the output does not rise with the input across the span")
    if last - first + 1 < MINIMUM_POINTS:
        raise CurveError(f"{last - first + 1} points inside +-{span} V, at least {MINIMUM_POINTS} needed")
    x, y = vod[first:last + 1], vid[first:last + 1]
    # The offset term keeps a systematic input offset out of the even coefficient.
    matrix = np.column_stack((np.ones_like(x), x, x ** 2, x ** 3))
    (c0, c1, c2, c3), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residual = float(np.max(np.abs(y - matrix @ np.array([c0, c1, c2, c3]))))

    # SLOPE AT ZERO
    slope = np.gradient(vod[first:last + 1], y)
    gain = float(np.interp(0.0, x, slope))
    if gain <= 0:
        raise CurveError("the local gain at zero output is not positive")
    return Curve(20 * math.log10(gain), float(c0), float(c1), float(c2), float(c3), residual)


def figures(folder):
    vid, *outputs = read_curve(folder)
    found = {}
    for opamp, vod in zip(OPAMPS, outputs):
        try:
            curve = fit_curve(vid, vod)
        except CurveError as error:
            raise CurveError(f"OTA{opamp}: {error}") from None
        found[f"ota{opamp}_gain_db"] = curve.gain_db
        found[f"ota{opamp}_c1"] = curve.c1
        found[f"ota{opamp}_c2"] = curve.c2
        found[f"ota{opamp}_c3"] = curve.c3
        found[f"ota{opamp}_fit_residual_uv"] = curve.residual_v * 1e6
    return found


def main(argv=None):
    return post.main("ota_curve", figures, (CurveError, WaveError), argv)


if __name__ == "__main__":
    sys.exit(main())
