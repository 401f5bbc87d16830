"""Start-up time of both stages' output common mode."""

import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, edge_starts, read_wrdata, sample

TARGET = 0.6
TOLERANCE = 0.01

# Stage 2 holds res1 when P2E falls and the back end holds res2 when BCLK falls, so each common mode is
# read where that edge starts, before it kicks the outputs.
EDGE_START = 0.05
HOLDERS = {
    "stage1": ("v(xfe.res1p)", "v(xfe.res1n)", "v(xfe.p2e)"),
    "stage2": ("v(resp)", "v(resn)", "v(bclk)"),
}


def settle_time(instants, values, target=TARGET, tolerance=TOLERANCE):
    """The first instant after which every sample stays within tolerance of target."""
    instants, values = np.asarray(instants, float), np.asarray(values, float)
    if instants.size == 0 or instants.shape != values.shape:
        raise WaveError("no samples, or instants and values differ in length")
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    if outside.size == 0:
        return instants[0]
    if outside[-1] == instants.size - 1:
        raise WaveError(f"the last sample, {values[-1]:.4f} V at {instants[-1] * 1e9:.1f} ns, is still outside")
    return instants[outside[-1] + 1]


def hold_instants(time, clock):
    """Starts of the clock's falling edges once it swings rail to rail.

    The clock's high level follows the supply ramp, and an edge on the ramp has no start at the full
    swing's level, so edges count from the first low level after the clock has reached its final high one.
    """
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if clock.size < 2 or time.shape != clock.shape:
        raise WaveError("time and clock need the same length, two points at least")
    low, high = np.percentile(clock, [1, 99])
    full = np.nonzero(clock >= high - EDGE_START * (high - low))[0]
    if full.size == 0:
        raise WaveError("the clock never reaches its high level")
    lows = np.nonzero(clock[full[0]:] <= low + EDGE_START * (high - low))[0]
    if lows.size == 0:
        raise WaveError("the clock never falls after reaching its high level")
    first = full[0] + lows[0]
    return edge_starts(time[first:], clock[first:], "fall", EDGE_START)


def stage_settle_ns(waves):
    """Settling of each stage's common mode where the next stage or the back end holds it."""
    times = waves["time"]
    found = {}
    for stage, (positive, negative, holder) in HOLDERS.items():
        for name in (positive, negative, holder):
            if name not in waves:
                raise WaveError(f"the record has no {name}")
        held = hold_instants(times, waves[holder])
        if held.size < 5:
            raise WaveError(f"{holder} falls only {held.size} times")
        common = 0.5 * (sample(times, waves[positive], held) + sample(times, waves[negative], held))
        found[stage] = settle_time(held, common) * 1e9
    return found


def main():
    try:
        settled = stage_settle_ns(read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"))
    except WaveError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for stage, value in settled.items():
        print(f"settle_{stage}_ns = {value:.2f}")
    print(f"settle_ns = {max(settled.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
