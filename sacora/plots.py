"""Datasheet plots from the run folders that `signoff run` or `signoff sim` leaves under BUILD/signoff/sacora/spec."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import convert, model, realmodel, spectrum, stability
from .measure import MeasureError, line_error_lsb, vectors
from .waves import WaveError

# Run output each plot reads, below BUILD/signoff/sacora/spec/BENCH/CORNER
SOURCES = {
    "cal_error": ("convert", "convert.txt and cosim.log of the ramp"),
    "residue": ("convert", "convert.txt and cosim.log of the ramp"),
    "spectrum": ("model", "sine/record.txt, the 4096 DOUT codes of the sine"),
    "loop_gain": ("loopgain", "loop_stage1_*.txt and loop_stage2_*.txt"),
}
CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
# Keep every picture small enough to commit beside the notes.
MAX_BYTES = 100_000
DPI = 100


class PlotError(RuntimeError):
    pass


# READERS
def corner_folders(build, bench):
    """Run folder of each corner of one bench, typical first, then the locked corners, then the rest."""
    folder = Path(build) / "signoff" / "sacora" / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder of bench {bench}")
    found = {path.name: path for path in folder.iterdir() if path.is_dir()}
    if not found:
        raise PlotError(f"{folder}: no corner was run")
    order = [name for name in CORNER_ORDER if name in found] + sorted(set(found) - set(CORNER_ORDER))
    return {name: found[name] for name in order}


def read_ramp(folder):
    """Input, residues and corrected output of the ramp in one convert run folder."""
    try:
        ramp, _ = convert.figures(Path(folder))
    except (convert.BenchError, MeasureError, WaveError) as error:
        raise PlotError(f"{folder}: {error}") from None
    return ramp


def power_spectrum_dbfs(codes):
    """One-sided power of a 10-bit record per bin, in dB from a full-scale sine, DC left out."""
    (record,) = vectors(codes, names=("codes",), minimum=spectrum.MINIMUM_POINTS)
    points = record.size
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:(points + 1) // 2] *= 2.0
    full_scale = (1024 / 2) ** 2 / 2 * points**2
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power[1:] / full_scale)


def read_sine(folder):
    """Codes of the model bench's sine and the SNDR taken from them, as the bench takes it."""
    path = Path(folder) / "sine" / "record.txt"
    try:
        codes = realmodel.read_sine(path).codes
        return codes, spectrum.sndr_db(codes, model.SIGNAL_BIN)
    except (realmodel.ModelError, MeasureError) as error:
        raise PlotError(str(error)) from None


def loop_response(folder, name):
    """Frequency, loop-gain magnitude in dB and phase in degrees of one cut."""
    try:
        freq, loop_gain = stability.read_loop(str(folder), name)
    except (OSError, ValueError) as error:
        raise PlotError(str(error)) from None

    return freq, 20.0 * np.log10(np.abs(loop_gain)), stability.loop_phase_deg(loop_gain)


# PLOTS
def _figure(width, height):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure = pyplot.figure(figsize=(width, height), dpi=DPI)
    return figure, pyplot


def _save(figure, pyplot, path, source):
    figure.text(0.01, 0.005, f"sacora.plots from {source}", fontsize=6, color="grey", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={"Software": "sacora.plots", "Source": source})
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, more than {MAX_BYTES}")
    return path


def plot_cal_error(ramps, path, run):
    figure, pyplot = _figure(6.0, 3.2)
    axes = figure.add_subplot(111)
    for corner, ramp in ramps.items():
        error = line_error_lsb(ramp["vin"], ramp["y"])
        axes.plot(ramp["vin"], error, ".-", markersize=3, linewidth=0.7, color=COLOURS.get(corner),
                  label=f"{corner} ({np.max(np.abs(error)):.3f} LSB)")
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=0.7)
    axes.axhline(-1.0, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("Y from best-fit line (LSB)")
    axes.set_ylim(-1.1, 1.1)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, pyplot, path, f"convert, {run}")


def plot_residue(ramps, path, run):
    figure, pyplot = _figure(7.0, 3.2)
    stage1, stage2 = figure.add_subplot(121), figure.add_subplot(122)
    for corner, ramp in ramps.items():
        colour = COLOURS.get(corner)
        stage1.plot(ramp["vin"], ramp["res1"], ".", markersize=2, color=colour, label=corner)
        stage2.plot(ramp["res1"], ramp["res2"], ".", markersize=2, color=colour, label=corner)
    stage1.set_xlabel("stage-1 input (V)")
    stage1.set_ylabel("stage-1 residue (V)")
    stage2.set_xlabel("stage-1 residue (V)")
    stage2.set_ylabel("stage-2 residue (V)")
    for axes in (stage1, stage2):
        axes.grid(linewidth=0.3)
        axes.legend(fontsize=7, markerscale=3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, pyplot, path, f"convert, {run}")


def plot_spectrum(sines, path, run):
    figure, pyplot = _figure(7.0, 4.6)
    count = len(sines)
    columns = 2 if count > 1 else 1
    rows = (count + columns - 1) // columns
    for index, (corner, (codes, sndr)) in enumerate(sines.items(), start=1):
        axes = figure.add_subplot(rows, columns, index)
        power = power_spectrum_dbfs(codes)
        bins = np.arange(1, power.size + 1) / codes.size
        axes.plot(bins, np.maximum(power, -140.0), linewidth=0.4, color=COLOURS.get(corner, "black"))
        axes.set_title(f"{corner}: SNDR {sndr:.1f} dB", fontsize=8)
        axes.set_ylim(-140, 5)
        axes.set_xlim(0, 0.5)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
        if index > count - columns:
            axes.set_xlabel("frequency / sample rate", fontsize=7)
        if index % columns == 1 or columns == 1:
            axes.set_ylabel("dBFS", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, pyplot, path, f"model bench, {run}")


def plot_loop_gain(loops, path, run):
    figure, pyplot = _figure(7.0, 4.6)
    grid = figure.subplots(2, 2, sharex=True)
    for column, stage in enumerate(("stage1", "stage2")):
        magnitude_axes, phase_axes = grid[0][column], grid[1][column]
        for corner, responses in loops.items():
            freq, magnitude, phase = responses[stage]
            colour = COLOURS.get(corner)
            magnitude_axes.semilogx(freq, magnitude, linewidth=0.8, color=colour, label=corner)
            phase_axes.semilogx(freq, phase, linewidth=0.8, color=colour, label=corner)
        magnitude_axes.axhline(0.0, color="grey", linewidth=0.5)
        magnitude_axes.set_title(f"stage {column + 1}", fontsize=8)
        magnitude_axes.set_ylabel("|T| (dB)", fontsize=7)
        phase_axes.set_ylabel("phase of T (deg)", fontsize=7)
        phase_axes.set_xlabel("frequency (Hz)", fontsize=7)
        for axes in (magnitude_axes, phase_axes):
            axes.grid(linewidth=0.3)
            axes.tick_params(labelsize=7)
        magnitude_axes.legend(fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, pyplot, path, f"loopgain, {run}")


def make_plots(build, out, run):
    build, out = Path(build), Path(out)
    out.mkdir(parents=True, exist_ok=True)

    ramps = {corner: read_ramp(folder) for corner, folder in corner_folders(build, "convert").items()}
    sines = {corner: read_sine(folder) for corner, folder in corner_folders(build, "model").items()}
    loops = {corner: {stage: loop_response(folder, stage) for stage in ("stage1", "stage2")}
             for corner, folder in corner_folders(build, "loopgain").items()}

    return [
        plot_cal_error(ramps, out / "cal_error.png", run),
        plot_residue(ramps, out / "residue.png", run),
        plot_spectrum(sines, out / "spectrum.png", run),
        plot_loop_gain(loops, out / "loop_gain.png", run),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sacora.plots")
    parser.add_argument("build", help="build folder whose signoff/sacora/spec holds the run folders")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--run", default=None, help="name of the run, printed on every plot")
    arguments = parser.parse_args(argv)
    run = arguments.run or f"run folders in {arguments.build}"
    try:
        written = make_plots(arguments.build, arguments.out, run)
    except (PlotError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plots: wrote {path} ({Path(path).stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
