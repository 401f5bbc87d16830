"""Model bench: block simulations at the corner, the model's parameters, calibration and a spectrum near Nyquist."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import noise, ota_curve, realmodel, sampling, spectrum, stability, thresholds, transfer
from .blocks import BlockError, child_cpu_seconds, run_deck
from .measure import MeasureError
from .waves import WaveError, edge_starts, read_wrdata

# Cs + Cf per side: eight 125 fF units in stage 1, four in stage 2
SAMPLE_CAPACITANCE = {1: 1.0e-12, 2: 0.5e-12}
VREF = 0.5
SIGNAL_BIN = 2039
POINTS = 4096
DBFS = -0.5
AVERAGE = 6
SEED = 1

# Decks of the convert bench's model and of the model bench, in the order they run
CONVERT_BLOCKS = ("transfer", "ota_curve", "noise")
MODEL_BLOCKS = ("transfer", "ota_curve", "noise", "comparators", "sampling")


class ModelBenchError(RuntimeError):
    pass


# BLOCK SIMULATIONS
def simulate_blocks(root, folder, names):
    """Run each named deck in its own folder under folder/blocks; returns printed figures, folders, CPU."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        raise ModelBenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    printed, folders, seconds = {}, {}, {}
    for name in names:
        folders[name] = Path(folder) / "blocks" / name
        printed[name], seconds[name] = run_deck(Path(root) / "benches" / f"{name}.sp", folders[name],
                                                header, netlist, vdd)
    return printed, folders, seconds


# PARAMETERS
def settling_time_constant(folder, loop):
    """Closed-loop time constant of a stage from its loop gain's crossover."""
    frequency, gain = stability.read_loop(folder, loop)
    return 1.0 / (2.0 * math.pi * stability.crossover(frequency, gain))


def feedback_scale(folder, loop, opamp_curve):
    """1/beta of a stage: the opamp's DC gain over the loop gain at the lowest frequency of the sweep."""
    frequency, gain = stability.read_loop(folder, loop)
    low = abs(gain[np.argmin(frequency)])
    if not low > 1.0:
        raise ModelBenchError(f"loop {loop} has a low-frequency gain of {low:.3g}")
    return 1.0 / (low * opamp_curve[0])


def stage_fit(stage_in, decisions, residue, opamp_curve, scale):
    """Static transfer of one stage from its forced transfer points.

    The residue r solves r + k*e(r) = G*(vs + vos) - D*vdac, where e(r) = c2*r^2 + c3*r^3 is the
    nonlinear part of the opamp's input against output level and k = 1/beta. With k known, the fit is
    linear in G, G*vos and vdac. Returns G, vdac, vos, the stage's curve coefficients k*c2 and k*c3, and
    the largest distance of a point from the fit.
    """
    stage_in, decisions, residue = (np.asarray(x, float) for x in (stage_in, decisions, residue))
    _, c2, c3 = opamp_curve
    left = residue + scale * (c2 * residue ** 2 + c3 * residue ** 3)
    matrix = np.column_stack((stage_in, np.ones_like(stage_in), -decisions))
    if np.linalg.matrix_rank(matrix) < 3 or stage_in.size < 4:
        raise ModelBenchError("the transfer points do not determine the stage")
    (gain, offset, vdac), *_ = np.linalg.lstsq(matrix, left, rcond=None)
    if gain <= 0.0 or vdac <= 0.0:
        raise ModelBenchError(f"the stage fit gives gain {gain:.4g} and DAC step {vdac:.4g}")
    distance = np.abs(matrix @ np.array([gain, offset, vdac]) - left)
    return {"gain": float(gain), "vdac": float(vdac), "vos": float(offset / gain),
            "c2": float(scale * c2), "c3": float(scale * c3), "residual": float(distance.max())}


def phase_lengths(folder):
    """Time from each stage's sampling instant to the instant the next stage holds its residue.

    It bounds the amplify phase from above by the non-overlap gap and the early phase's lead, a few ns,
    which moves the settling term by far less than a microvolt.
    """
    waves = read_wrdata(Path(folder) / transfer.WAVES)
    time = waves["time"]
    instants = [edge_starts(time, waves[name], "fall", transfer.EDGE_START)
                for name in ("v(p1e)", "v(p2e)", "v(bclk)")]
    lengths = []
    for early, late in zip(instants, instants[1:]):
        following = [late[late > at][0] for at in early if np.any(late > at)]
        if not following:
            raise ModelBenchError("the transfer run has no complete phase")
        lengths.append(float(np.median(np.array(following) - early[:len(following)])))
    return lengths


def stage_parameters(folders):
    """Gain, DAC step, offset, curve and settling of both stages from transfer, opamp curve and loops."""
    vin, d1, res1, d2, res2 = transfer.read_points(folders["transfer"])
    vid, *outputs = ota_curve.read_curve(folders["ota_curve"])
    lengths = phase_lengths(folders["transfer"])
    found, notes = {}, {}
    for stage, (stage_in, decisions, residue) in ((1, (vin, d1, res1)), (2, (res1, d2, res2))):
        curve = ota_curve.fit_curve(vid, outputs[stage - 1])
        loop = f"stage{stage}"
        scale = feedback_scale(folders["noise"], loop, (curve.c1, curve.c2, curve.c3))
        fit = stage_fit(stage_in, decisions, residue, (curve.c1, curve.c2, curve.c3), scale)
        tau = settling_time_constant(folders["noise"], loop)
        # The transfer was read at the real phase length, so the static figures are the read ones less the
        # share of the step still missing there.
        settled = 1.0 - math.exp(-lengths[stage - 1] / tau)
        found.update({
            f"s{stage}_gain": fit["gain"] / settled,
            f"s{stage}_vdac_v": fit["vdac"] / settled,
            f"s{stage}_vos_v": fit["vos"],
            f"s{stage}_curve_c2": fit["c2"],
            f"s{stage}_curve_c3": fit["c3"],
            f"s{stage}_tau_settle_s": tau,
            f"s{stage}_amplify_s": lengths[stage - 1],
            f"s{stage}_csample_f": SAMPLE_CAPACITANCE[stage],
        })
        notes.update({f"s{stage}_fit_residual_uv": fit["residual"] * 1e6, f"s{stage}_beta": 1.0 / scale,
                      f"ota{stage}_gain_db": curve.gain_db})
    return found, notes


def nominal_parameters():
    """Comparators at +-Vref/4, no tracking delay and no noise, for the held ramp of the convert bench."""
    found = {f"s{stage}_{edge}_v": sign * VREF / 4 for stage in (1, 2)
             for edge, sign in (("vth_high", 1), ("vth_low", -1))}
    found.update({f"s{stage}_noise_v2": 0.0 for stage in (1, 2)})
    for index, level in enumerate(sampling.LEVELS_V):
        found.update({f"tau_level_v_{index}": level, f"tau_rise_s_{index}": 0.0, f"tau_fall_s_{index}": 0.0})
    return found


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ModelBenchError("SIGNOFF_TEMP must give the corner's temperature") from None


def convert_parameters(root, folder):
    """The model of the convert bench's corner: its stages from block simulations, nominal elsewhere."""
    _, folders, seconds = simulate_blocks(root, folder, CONVERT_BLOCKS)
    found, notes = stage_parameters(folders)
    found.update(nominal_parameters())
    found["temp_c"] = corner_temperature()
    path = Path(folder) / "model.params"
    realmodel.write_params(path, found)
    return path, notes, seconds


def model_parameters(root, folder):
    """Every parameter of the model from the block simulations at the corner."""
    _, folders, seconds = simulate_blocks(root, folder, MODEL_BLOCKS)
    found, notes = stage_parameters(folders)
    found.update(thresholds.thresholds(folders["comparators"]))
    found.update(sampling.delays(folders["sampling"]))
    found.update(noise.amplify_noise(folders["noise"]))
    found["temp_c"] = corner_temperature()
    path = Path(folder) / "model.params"
    realmodel.write_params(path, found)
    return path, found, notes, seconds


# SPECTRUM
def spectrum_figures(codes):
    return {
        "sndr_db": spectrum.sndr_db(codes, SIGNAL_BIN),
        "snr_db": spectrum.snr_db(codes, SIGNAL_BIN),
        "sfdr_db": spectrum.sfdr_db(codes, SIGNAL_BIN),
        "enob": spectrum.enob(codes, SIGNAL_BIN),
    }


def main():
    root, folder = Path.cwd(), Path(os.environ.get("SIGNOFF_DIR", "."))
    before = child_cpu_seconds()
    try:
        path, found, notes, seconds = model_parameters(root, folder)
        record = realmodel.run_record(path, folder / "sine", POINTS, SIGNAL_BIN, DBFS, avg=AVERAGE, seed=SEED,
                                      noise=True)
        figures = spectrum_figures(record.codes)
    except (ModelBenchError, BlockError, MeasureError, WaveError, realmodel.ParamError, realmodel.ModelError,
            noise.NoiseError, thresholds.MeasurementError, transfer.TransferError, ota_curve.CurveError,
            OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Noise figures are estimates: ngspice's .noise of each amplify phase and the sampled kT/C.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"weight1 = {record.w1:.6g}")
    print(f"weight2 = {record.w2:.6g}")
    for name, value in {**found, **notes}.items():
        print(f"{name} = {value:.6g}")
    for name, value in seconds.items():
        print(f"cpu_{name}_s = {value:.1f}")
    after = child_cpu_seconds()
    print(f"cpu_s = {after - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
