"""The whole front end on transistors with the calibration logic: calibrate, then convert a ramp."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, realmodel
from .blocks import ERRORS, STANDARD_CELLS, BlockError, child_cpu_seconds
from .waves import WaveError, edge_starts, read_wrdata, sample

PERIOD = 100e-9
RAMP_UP = 1e-6              # supplies, references, bias and input common mode rise together
RESET_CYCLES = 2
# The logic waits 20 cycles after reset and reports ready 24 cycles later at avg = 0; the ramp starts a few
# cycles after it reports ready.
RAMP_START_CYCLE = 50
RAMP_POINTS = 128
# The last point's back-end code reaches the logic 1.5 cycles after its ramp cycle, and the logic logs it
# at the next rising edge.
TAIL_CYCLES = 2
LOGIC_OUTPUTS = ["CALHOLD", "F1EN", "F1D_1", "F1D_0", "F2EN", "F2D_1", "F2D_0"]
SAVED = ["v(xfe.res1p)", "v(xfe.res1n)", "v(resp)", "v(resn)", "v(xfe.p1e)", "v(xfe.p2e)", "v(bclk)"]
# Share of the swing that a clock has left its rail by when the switch it drives starts to open. The
# residues and the back-end code are read there, before the edge kicks them.
EDGE_START = 0.05
# Track-and-hold conductance when on, and the share of the supply over which it turns off
HOLD_SIEMENS = 0.1
HOLD_WIDTH = 0.005
PROGRESS_CYCLES = 20
# Calibration with a signal on the input: a -1 dBFS sine near Nyquist from power-up, in runs that stop once
# the logic reports ready. Each weight rests on one sample per force at avg = 0, so the sine reaches the
# weights through whatever it moves in the held stage.
BUSY_AMPLITUDE = 0.45       # V differential, peak
BUSY_FREQUENCY = 4.375e6
BUSY_CYCLES = 49


class BenchError(RuntimeError):
    pass


def ramp_inputs():
    """The ramp's points; SACORA_RAMP_OFFSET moves them within their steps for records off the CI ramp."""
    return measure.ramp_points(RAMP_POINTS, os.environ.get("SACORA_RAMP_OFFSET", 0.5))


def ramp_source(vin):
    """PWL text of both input pins: one ramp point per cycle, changed early in phase 1."""
    positive, negative = [f"0 0 {RAMP_UP:.4e} 0.6"], [f"0 0 {RAMP_UP:.4e} 0.6"]
    before = 0.0
    for index, value in enumerate(vin):
        start = (RAMP_START_CYCLE + index) * PERIOD + 1e-9
        for words, sign in ((positive, 1), (negative, -1)):
            words.append(f"{start:.6e} {0.6 + sign * before / 2:.6f} {start + 0.5e-9:.6e} {0.6 + sign * value / 2:.6f}")
        before = value
    return " ".join(positive), " ".join(negative)


def ramp_lines(vin):
    positive, negative = ramp_source(vin)
    return [f"vinp VINP_S 0 PWL({positive})", f"vinn VINN_S 0 PWL({negative})"]


def sine_lines(phase):
    """Both input pins carrying the calibration's sine, common mode and sine rising with the supply."""
    ramp = f"min(time / {RAMP_UP:.4e}, 1)"
    sine = f"{BUSY_AMPLITUDE / 2:.6f} * sin({2 * math.pi * BUSY_FREQUENCY:.9e} * time + {math.radians(phase):.9f})"
    return ["* A -1 dBFS sine on the input from power-up, so that the calibration runs with a signal there.",
            f"bvinp VINP_S 0 V = {ramp} * (0.6 + {sine})",
            f"bvinn VINN_S 0 V = {ramp} * (0.6 - {sine})"]


def deck(root, header, netlist, stop, inputs):
    bits = " ".join(f"BIT{bit}" for bit in range(12))
    digital_bits = " ".join(f"DB{bit}" for bit in range(12))
    lines = [
        "* convert",
        f".include {header}",
        f".include {netlist}",
        "* Kit cells used above the leaf cells and by the bench's buffers.",
        f".include {STANDARD_CELLS}",
        f".include {root}/spice/sacora_fe.sp",
        f".include {root}/benches/sacora_load3.sp",
        "",
        "* POWER-UP",
        "* Every node starts at zero (uic) and the sources ramp together, so the front end starts itself as",
        "* on silicon. The logic's start-up wait of 20 cycles covers it before calibration begins.",
        f"vdd VDD 0 PWL(0 0 {RAMP_UP:.4e} {{vdd}})",
        f"vrefp REFP_S 0 PWL(0 0 {RAMP_UP:.4e} 0.85)",
        f"vrefn REFN_S 0 PWL(0 0 {RAMP_UP:.4e} 0.35)",
        f"vvcm VCM_S 0 PWL(0 0 {RAMP_UP:.4e} 0.6)",
        "rrefp REFP_S REFP 10",
        "rrefn REFN_S REFN 10",
        "rvcm VCM_S VCM 10",
        "crefp REFP 0 100p",
        "crefn REFN 0 100p",
        "cvcm VCM 0 100p",
        f"ibias VDD IBIAS PWL(0 0 {RAMP_UP:.4e} 20u)",
        "cibias IBIAS 0 1p",
        "",
        "* CLOCK AND INPUT",
        "* The clock runs from the start, its high level following the supply.",
        "vpulse PULSE_S 0 PULSE(0 1 0 0.2n 0.2n 49.8n 100n)",
        "bclk CLK_S 0 V = v(PULSE_S) * v(VDD)",
        "rclk CLK_S CLK 50",
        *inputs,
        "rinp VINP_S VINP 50",
        "rinn VINN_S VINN 50",
        "",
        "* FRONT END AND STAGE-3 LOAD",
        "xfe VDD 0 VINP VINN REFP REFN VCM IBIAS CLK " + " ".join(LOGIC_OUTPUTS),
        "+ D1_1 D1_0 D2_1 D2_0 RESP RESN BCLK sacora_fe",
        "xs3 VDD 0 RESP RESN REFP REFN VCM BCLK sacora_load3",
        "",
        "* BACK-END QUANTIZER",
        "* 12 bits over 1.25 V differential. The bench's track-and-hold follows the residue only in a window",
        "* of the last few ns of stage 2's amplify phase, because a quantizer fed the moving residue toggles",
        "* its bits thousands of times a cycle and each toggle cuts the analog time step. It holds where BCLK",
        f"* starts to fall ({1 - EDGE_START:.2f} of the supply), the instant at which the fits read the residue too.",
        "* Its conductance turns over smoothly within 1 % of the supply about that level, because an ideal",
        "* switch with no hysteresis stopped the run on 'timestep too small' where it met the control level.",
        "eresidue RESIDUE 0 RESP RESN 1",
        "vwindow WINDOW 0 PULSE(0 1 46n 0.1n 0.1n 5n 100n)",
        "btrack TRACK 0 V = v(WINDOW) * v(BCLK)",
        f"bhold RESIDUE HELD I = (v(RESIDUE) - v(HELD)) * {HOLD_SIEMENS} * (0.5 + 0.5 * tanh((v(TRACK) - {1 - EDGE_START} * vdd) / ({HOLD_WIDTH} * vdd)))",
        "chold HELD 0 1p",
        "bcode CODE 0 V = max(0, min(4095, floor(v(HELD) * 4096 / 1.25 + 2048)))",
        *(f"bbit{bit} BIT{bit} 0 V = floor(v(CODE) / {2 ** bit}) - 2 * floor(v(CODE) / {2 ** (bit + 1)})" for bit in range(12)),
        f"abits [{bits}] [{digital_bits}] bitbridge",
        "abclk [BCLK] [DBCLK] clockbridge",
        "abinv DBCLK DBCLKN inverter",
        *(f"areg{bit} DB{bit} DBCLKN null null B{bit} null register" for bit in range(12)),
        "",
        "* CALIBRATION LOGIC",
        f"vrst RST_A 0 PWL(0 0 {RESET_CYCLES * PERIOD + 20e-9:.4e} 0 {RESET_CYCLES * PERIOD + 20.1e-9:.4e} 1)",
        "aclk [CLK] [DCLK] clockbridge",
        "arst [RST_A] [DRST] bitbridge",
        "* avg = 0, one sample per forced decision. The run has no noise, so every sample of a forced decision",
        "* gives the same code and a longer average gives the same weights at more cycles.",
        "aavg [0 0 0 0] [AVG3 AVG2 AVG1 AVG0] bitbridge",
        "adec [D1_1 D1_0 D2_1 D2_0] [DD1_1 DD1_0 DD2_1 DD2_0] logicbridge",
        "acal [DCLK DRST AVG3 AVG2 AVG1 AVG0 " + " ".join(f"B{bit}" for bit in range(11, -1, -1)) + " DD1_1 DD1_0 DD2_1 DD2_0]",
        "+ [" + " ".join(f"L_{name}" for name in LOGIC_OUTPUTS) + " L_READY] null cosim",
        "adrive [" + " ".join(f"L_{name}" for name in LOGIC_OUTPUTS) + "] [" + " ".join(f"A_{name}" for name in LOGIC_OUTPUTS) + "] drive",
        "* Every logic output enters the front end through a kit buffer on transistors.",
        *(f"xbuf_{name.lower()} {name} A_{name} VDD 0 sg13g2_buf_1" for name in LOGIC_OUTPUTS),
        "",
        ".model bitbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
        ".model clockbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model logicbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model inverter d_inverter(rise_delay=1p fall_delay=1p)",
        ".model register d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        ".model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        '.model cosim d_cosim(simulation="ivlng" sim_args=["./cosim.vvp"])',
        "",
        "* ngspice cuts trtol to 1 for the XSPICE parts; the default of 7 gives the same residues read away",
        "* from the clock edges at a third less CPU time.",
        ".option xtrtol=7",
        "* KLU solves the same matrix as Sparse 1.3 and gave the same figures at a few per cent less CPU time.",
        "* A largest step of 2 ns rather than the print step of 1 ns kept both weights and every decision at the",
        "* four corners and moved three ramp codes by one count at ff_hot; 5 ns moved 47 of the codes at tt and",
        "* doubled the calibrated error there, so the quiet stretches need the bound for accuracy.",
        ".option klu",
        f".tran 1n {stop:.6e} 0 2n uic",
        ".save " + " ".join(SAVED),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata convert.txt " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def progress(log, shown, cycles, label):
    """Print the simulated clock cycle every few cycles; the logic writes one record a cycle."""
    try:
        cycle = max(0, sum(1 for _ in open(log)) - 1)
    except OSError:
        return shown
    if cycle >= shown + PROGRESS_CYCLES:
        phase = label or ("start-up and calibration" if cycle < RAMP_START_CYCLE else "ramp")
        print(f"convert: cycle {cycle} of {cycles} ({phase})", file=sys.stderr, flush=True)
        return cycle
    return shown


def simulate(root, folder, stop, inputs, label=""):
    """One ngspice run of the front end with the logic in the loop, in FOLDER; returns its CPU seconds."""
    vvp = root / "build/icarus/sacora_cosim.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing: run make rtl")
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    path = folder / "convert.sp"
    path.write_text(deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stop, inputs))
    before = child_cpu_seconds()
    cycles = round(stop / PERIOD)
    (folder / "cosim.log").unlink(missing_ok=True)
    with open(folder / "convert.log", "w") as log:
        run = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        shown = 0
        while True:
            try:
                run.wait(timeout=10)
                break
            except subprocess.TimeoutExpired:
                shown = progress(folder / "cosim.log", shown, cycles, label)
                # A failed operating point is known within seconds; the run is not worth finishing.
                if ERRORS.search((folder / "convert.log").read_text(errors="replace")):
                    run.terminate()
                    run.wait()
                    break
        done = run
    after = child_cpu_seconds()
    text = (folder / "convert.log").read_text(errors="replace")
    if done.returncode != 0 or ERRORS.search(text):
        found = ERRORS.search(text)
        reason = found[0] if found else "see convert.log"
        if found and found[0].lower() == "transient op":
            reason = "the operating point failed and ngspice fell back to a transient operating point"
        raise BenchError(f"ngspice failed (exit {done.returncode}) in {folder.name}: {reason}")
    return after - before


def busy_figures(found, ramp, calibrations):
    """Errors of the weights set with the sine on the input, worst over its phases.

    The ramp's raw codes do not depend on the weights, so each calibration's weights correct the ramp that
    the quiet run converted, by the logic's own equation, which is first checked against the logic's Y.
    """
    quiet = measure.corrected(ramp["b"], ramp["d1"], ramp["d2"], found["weight1"], found["weight2"])
    if np.max(np.abs(quiet - ramp["y"])) > 1e-6:
        raise BenchError("Y = W1*D1 + W2*D2 + B does not give the logic's Y over the ramp")
    if not calibrations:
        raise BenchError("no calibration with the sine on the input")
    out = {}
    errors1, errors2, linearity = [], [], []
    for phase, (w1, w2) in calibrations.items():
        errors1.append(measure.weight_error_pct(w1, found["weight1_direct"]))
        errors2.append(measure.weight_error_pct(w2, found["weight2_direct"]))
        y = measure.corrected(ramp["b"], ramp["d1"], ramp["d2"], w1, w2)
        linearity.append(measure.cal_error_lsb(ramp["vin"], y))
        out[f"busy{phase}_weight1"] = w1
        out[f"busy{phase}_weight2"] = w2
    return {"busy_weight1_error_pct": max(errors1), "busy_weight2_error_pct": max(errors2),
            "busy_cal_error_lsb": max(linearity), **out}


def figures(folder):
    waves = read_wrdata(folder / "convert.txt")
    logic = measure.read_cosim_log(folder / "cosim.log")
    time = waves["time"]
    vin = ramp_inputs()

    # SAMPLING INSTANTS
    # Stage 1 takes the input when P1E falls, stage 2 holds res1 when P2E falls, and the back end holds
    # res2 when BCLK falls. Each is read where its edge starts.
    first = RAMP_START_CYCLE * PERIOD
    settled = time > first - PERIOD
    waves = {name: values[settled] for name, values in waves.items()}
    time = waves["time"]
    samples = edge_starts(time, waves["v(xfe.p1e)"], "fall", EDGE_START)
    samples = samples[(samples > first) & (samples < first + RAMP_POINTS * PERIOD)]
    if samples.size != RAMP_POINTS:
        raise BenchError(f"{samples.size} stage-1 samples in the ramp, not {RAMP_POINTS}")
    stage2 = edge_starts(time, waves["v(xfe.p2e)"], "fall", EDGE_START)
    backend = edge_starts(time, waves["v(bclk)"], "fall", EDGE_START)
    res1_at = np.array([stage2[stage2 > instant][0] for instant in samples])
    res2_at = np.array([backend[backend > instant][0] for instant in res1_at])
    res1 = sample(time, waves["v(xfe.res1p)"] - waves["v(xfe.res1n)"], res1_at)
    res2 = sample(time, waves["v(resp)"] - waves["v(resn)"], res2_at)

    # LOGIC RECORDS
    # The logic pairs B(k) with D1(k) and D2(k) on the first rising clock after B(k) was taken.
    edges = logic["time_ns"] * 1e-9
    rows = []
    for instant in res2_at:
        later = np.nonzero((edges > instant) & (edges < instant + PERIOD))[0]
        if later.size != 1:
            raise BenchError(f"{later.size} logic records follow the back-end sample at {instant * 1e9:.1f} ns")
        rows.append(later[0])
    rows = np.array(rows)
    if not np.all(logic["ready"][rows] == 1):
        raise BenchError(f"calibration was not done when the ramp began at cycle {RAMP_START_CYCLE}")
    d1, d2, y, b = logic["d1"][rows], logic["d2"][rows], logic["y"][rows], logic["b"][rows]
    w1, w2 = logic["w1"][rows[-1]], logic["w2"][rows[-1]]
    ready_ns = edges[np.nonzero(logic["ready"] == 1)[0][0]] * 1e9

    # FIGURES
    gain1, vdac1, _ = measure.fit_residue(vin, d1, res1)
    gain2, vdac2, _ = measure.fit_residue(res1, d2, res2)
    direct1, direct2 = measure.direct_weights(gain2, vdac1, vdac2)
    ramp = {"vin": vin, "d1": d1, "d2": d2, "res1": res1, "res2": res2, "y": y, "b": b}
    return ramp, {
        "cal_error_lsb": measure.cal_error_lsb(vin, y),
        "weight1_error_pct": measure.weight_error_pct(w1, direct1),
        "weight2_error_pct": measure.weight_error_pct(w2, direct2),
        "gain1_error_pct": measure.gain_error_pct(gain1),
        "gain2_error_pct": measure.gain_error_pct(gain2),
        "weight1": w1,
        "weight2": w2,
        "weight1_direct": direct1,
        "weight2_direct": direct2,
        "vdac1_mv": vdac1 * 1e3,
        "vdac2_mv": vdac2 * 1e3,
        "ready_ns": ready_ns,
    }


def model_match(params, folder, ramp):
    """The model's stage-2 residue over the ramp on the transistors' decisions, against the transistors'."""
    found = realmodel.run_match(params, folder / "match", ramp["vin"], ramp["d1"], ramp["d2"])
    return {
        "model_match_mv": measure.residue_match_mv(found.res2, ramp["res2"]),
        "model_match_res1_mv": measure.residue_match_mv(found.res1, ramp["res1"]),
        "decision_mismatches": measure.decision_mismatches(found.own1, found.own2, ramp["d1"], ramp["d2"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sacora.convert")
    parser.add_argument("--busy-at", nargs="+", default=[], metavar="CORNER",
                        help="corners at which the logic also calibrates with a sine on the input")
    parser.add_argument("--busy-phases", nargs="+", type=int, default=[90], metavar="DEGREES",
                        help="phases of that sine at t = 0, one calibration run each")
    arguments = parser.parse_args(argv)
    root, folder = Path.cwd(), Path(os.environ.get("SIGNOFF_DIR", "."))
    busy = os.environ.get("SIGNOFF_CORNER", "") in arguments.busy_at
    try:
        if not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells")
        # The model's block simulations run first, so that one that fails costs a minute, not the ramp.
        params, notes, block_seconds = model.convert_parameters(root, folder)
        print("convert: model parameters ready, " + ", ".join(f"{name} {value:.0f} s"
                                                              for name, value in block_seconds.items()),
              file=sys.stderr, flush=True)
        calibrations, busy_seconds = {}, 0.0
        for phase in arguments.busy_phases if busy else ():
            run = folder / f"busy{phase}"
            busy_seconds += simulate(root, run, BUSY_CYCLES * PERIOD, sine_lines(phase),
                                     f"calibration with the sine at {phase} degrees")
            w1, w2, ready_ns = measure.calibrated_weights(measure.read_cosim_log(run / "cosim.log"))
            if ready_ns > (BUSY_CYCLES * PERIOD - 50e-9) * 1e9:
                raise BenchError(f"busy{phase}: ready rose at {ready_ns:.0f} ns, less than 50 ns before the stop")
            calibrations[phase] = (w1, w2)
        stop = (RAMP_START_CYCLE + RAMP_POINTS + TAIL_CYCLES) * PERIOD
        seconds = simulate(root, folder, stop, ramp_lines(ramp_inputs()))
        ramp, found = figures(folder)
        found.update(model_match(params, folder, ramp))
        if busy:
            found.update(busy_figures(found, ramp, calibrations))
    except (BenchError, BlockError, WaveError, measure.MeasureError, model.ModelBenchError, realmodel.ParamError,
            realmodel.ModelError, OSError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for name, value in {**found, **notes}.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_blocks_s = {sum(block_seconds.values()):.1f}")
    print(f"cpu_s = {seconds:.1f}")
    if busy:
        print(f"cpu_busy_s = {busy_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
