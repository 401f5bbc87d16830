"""Start-up time of both stages' output common mode."""

import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, crossings, read_wrdata, sample

TARGET = 0.6
TOLERANCE = 0.01

# The edge that ends the amplify phase kicks the outputs, so each stage is read this long before it.
GUARD = 1e-9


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


def stage_settle_ns(waves):
    """Settling of each stage's common mode, sampled just before its amplify phase ends."""
    times = waves["time"]
    found = {}
    for stage, (positive, negative, phase) in {
        "stage1": ("v(xfe.res1p)", "v(xfe.res1n)", "v(xfe.p2)"),
        "stage2": ("v(resp)", "v(resn)", "v(xfe.p1)"),
    }.items():
        for name in (positive, negative, phase):
            if name not in waves:
                raise WaveError(f"the record has no {name}")
        ends = crossings(times, waves[phase], 0.5 * waves[phase].max(), "fall") - GUARD
        ends = ends[ends >= times[0]]
        if ends.size < 5:
            raise WaveError(f"{phase} falls only {ends.size} times")
        common = 0.5 * (sample(times, waves[positive], ends) + sample(times, waves[negative], ends))
        found[stage] = settle_time(ends, common) * 1e9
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
