"""Static transfer of both stages from six DC inputs with forced decisions."""

import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .waves import WaveError, edge_starts, read_wrdata, sample

# Differential input, stage-1 decision and stage-2 decision of each point, in the order of benches/transfer.sp
POINTS = (
    (-0.475, -1, -1),
    (0.225, 1, -1),
    (-0.1, 0, 0),
    (-0.15, -1, 0),
    (0.025, 0, 1),
    (0.475, 1, 1),
)
PERIOD = 100e-9
EDGE_START = 0.05
# The pins follow the source through 50 ohm and have settled for some 48 ns when stage 1 samples, so they
# sit well within this of the bench's level. The closest two levels lie 25 mV apart.
INPUT_TOLERANCE = 2e-3
# A decision bit read farther than this share of the supply from either rail is still switching.
BIT_MARGIN = 0.2
COLUMNS = ("v(vinp)", "v(vinn)", "v(res1p)", "v(res1n)", "v(resp)", "v(resn)", "v(p1e)", "v(p2e)", "v(bclk)",
           "v(d1_1)", "v(d1_0)", "v(d2_1)", "v(d2_0)")
WAVES = "transfer.txt"


class TransferError(ValueError):
    pass


def thermometer(high, low, supply):
    """Decisions from the two thermometer bits of a stage: 11 is +1, 01 is 0 and 00 is -1."""
    bits = []
    for name, levels in (("D1", high), ("D0", low)):
        levels = np.asarray(levels, float) / supply
        if np.any((levels > BIT_MARGIN) & (levels < 1 - BIT_MARGIN)):
            raise TransferError(f"decision bit {name} lies between the rails where it is read")
        bits.append(levels > 0.5)
    high, low = bits
    if np.any(high & ~low):
        raise TransferError("decision bits read 10, which is no thermometer code")
    return np.where(high, 1.0, np.where(low, 0.0, -1.0))


def _one_each(instants, within, name):
    """The single instant of each point, from the edges that fall inside the windows."""
    picked = []
    for start, stop in within:
        found = instants[(instants > start) & (instants < stop)]
        if found.size != 1:
            raise TransferError(f"{found.size} {name} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                                "not one")
        picked.append(found[0])
    return np.array(picked)


def read_points(folder):
    """Input, decisions and held residues of the six points, as arrays vin, d1, res1, d2, res2."""
    waves = read_wrdata(Path(folder) / WAVES)
    missing = [name for name in ("time",) + COLUMNS if name not in waves]
    if missing:
        raise TransferError(f"{WAVES} has no column {', '.join(missing)}")
    time = waves["time"]

    # SAMPLING INSTANTS
    # Stage 2 holds res1 when P2E falls. Stage 1 sampled the same point a half cycle before, at P1E's
    # fall, and the stage-3 load holds res2 a half cycle after, at BCLK's fall. P1E and BCLK also fall
    # once outside these windows (BCLK at the first phase end, P1E at the last), and those are left out.
    res1_at = edge_starts(time, waves["v(p2e)"], "fall", EDGE_START)
    if res1_at.size != len(POINTS):
        raise TransferError(f"P2E falls {res1_at.size} times, not {len(POINTS)}")
    if np.any(np.abs(np.diff(res1_at) - PERIOD) > 0.1 * PERIOD):
        raise TransferError("P2E does not fall once a clock period")
    p1e = edge_starts(time, waves["v(p1e)"], "fall", EDGE_START)
    bclk = edge_starts(time, waves["v(bclk)"], "fall", EDGE_START)
    if np.sum(p1e < res1_at[-1]) != len(POINTS):
        raise TransferError(f"P1E falls {np.sum(p1e < res1_at[-1])} times before the last P2E fall, "
                            f"not {len(POINTS)}")
    if np.sum(bclk > res1_at[0]) != len(POINTS):
        raise TransferError(f"BCLK falls {np.sum(bclk > res1_at[0])} times after the first P2E fall, "
                            f"not {len(POINTS)}")
    half = PERIOD / 2
    sample_at = _one_each(p1e, [(at - 1.5 * half, at - 0.5 * half) for at in res1_at], "P1E")
    res2_at = _one_each(bclk, [(at + 0.5 * half, at + 1.5 * half) for at in res1_at], "BCLK")

    # VALUES
    vin = sample(time, waves["v(vinp)"] - waves["v(vinn)"], sample_at)
    res1 = sample(time, waves["v(res1p)"] - waves["v(res1n)"], res1_at)
    res2 = sample(time, waves["v(resp)"] - waves["v(resn)"], res2_at)
    supply = np.percentile(waves["v(p1e)"], 99)
    d1 = thermometer(sample(time, waves["v(d1_1)"], res1_at), sample(time, waves["v(d1_0)"], res1_at), supply)
    d2 = thermometer(sample(time, waves["v(d2_1)"], res2_at), sample(time, waves["v(d2_0)"], res2_at), supply)

    # PAIRING
    expected = np.array(POINTS, float)
    for index, (level, first, second) in enumerate(expected):
        if abs(vin[index] - level) > INPUT_TOLERANCE:
            raise TransferError(f"point {index + 1}: stage 1 sampled {vin[index]:.4f} V where the bench "
                                f"applies {level:.4f} V")
        if d1[index] != first or d2[index] != second:
            raise TransferError(f"point {index + 1}: decisions {d1[index]:+.0f} {d2[index]:+.0f} are in use, "
                                f"not the forced {first:+.0f} {second:+.0f}")
    return vin, d1, res1, d2, res2


def fit_stage(v_in, d, v_res):
    """Gain, DAC step, output-referred offset and the largest distance of a point from the fitted line."""
    gain, vdac, offset = measure.fit_residue(v_in, d, v_res)
    distance = np.abs(np.asarray(v_res, float) - (gain * np.asarray(v_in, float) - vdac * np.asarray(d, float)
                                                   + offset))
    return gain, vdac, offset, float(np.max(distance))


def figures(folder):
    vin, d1, res1, d2, res2 = read_points(folder)
    found = {}
    for stage, (v_in, d, v_res) in ((1, (vin, d1, res1)), (2, (res1, d2, res2))):
        gain, vdac, offset, residual = fit_stage(v_in, d, v_res)
        found[f"s{stage}_gain"] = gain
        found[f"s{stage}_vdac_v"] = vdac
        found[f"s{stage}_offset_v"] = offset
        found[f"s{stage}_fit_residual_uv"] = residual * 1e6
    return found


def main(argv=None):
    return post.main("transfer", figures, (TransferError, WaveError, measure.MeasureError), argv)


if __name__ == "__main__":
    sys.exit(main())
