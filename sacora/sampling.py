import os
import sys
from pathlib import Path

import numpy as np

from sacora.waves import WaveError, crossings, read_wrdata

FILE = "sampling.txt"
SOURCE = "v(vinp_s)"
PLATE = "v(xmdac.bsp)"
LEVELS_V = (0.36, 0.48, 0.60, 0.72, 0.84)
EDGES = {"rise": "tau_rise_s", "fall": "tau_fall_s"}


def delays(folder):
    """Tracking delay from the source to the bottom plate at each level, on the rising and the falling slope."""
    table = read_wrdata(Path(folder) / FILE)
    missing = {SOURCE, PLATE} - set(table)
    if missing:
        raise WaveError(f"{FILE} lacks {', '.join(sorted(missing))}")
    time = table["time"]

    # The rise ends and the fall begins at the top of the source.
    top = time[np.argmax(table[SOURCE])]
    windows = {"rise": lambda times: times[times <= top], "fall": lambda times: times[times > top]}

    figures = {f"tau_level_v_{index}": level for index, level in enumerate(LEVELS_V)}
    for edge, prefix in EDGES.items():
        inside = windows[edge]
        for index, level in enumerate(LEVELS_V):
            source = inside(crossings(time, table[SOURCE], level, edge))
            plate = inside(crossings(time, table[PLATE], level, edge))
            if source.size != 1 or plate.size != 1:
                raise WaveError(f"{level} V is crossed {source.size} times by the source and {plate.size} times "
                                f"by the plate on the {edge}, where the bench makes one slope each way")
            delay = plate[0] - source[0]
            if delay <= 0.0:
                raise WaveError(f"the plate leads the source by {-delay * 1e12:.1f} ps at {level} V on the {edge}")
            figures[f"{prefix}_{index}"] = delay
    return figures


def spread(figures):
    """Least and most delay over both slopes and every level, and the spread between them, in ns."""
    values = [value for name, value in figures.items() if name.startswith(tuple(EDGES.values()))]
    if len(values) != len(EDGES) * len(LEVELS_V):
        raise WaveError(f"{len(values)} delays where the table has {len(EDGES) * len(LEVELS_V)}")
    least, most = min(values) * 1e9, max(values) * 1e9
    return {"tau_min_ns": least, "tau_max_ns": most, "tau_spread_ns": most - least}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = delays(folder)
        figures.update(spread(figures))
    except WaveError as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not name.startswith("tau_level"):
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
