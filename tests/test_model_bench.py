import math

import numpy as np
import pytest

from sacora import model, realmodel
from sacora.model import ModelBenchError, feedback_scale, nominal_parameters, phase_lengths, stage_fit
from sacora.waves import WaveError

GAIN, VDAC, VOS = 1.9962, 0.49907, 2.0e-4
CURVE = (7.4e-4, 3.0e-9, 1.4e-4)           # opamp input against output, c1, c2, c3


def _residues(stage_in, decisions, scale, curve=CURVE):
    """Solve r + k*(c2*r^2 + c3*r^3) = G*(x + vos) - D*vdac for each point."""
    _, c2, c3 = curve
    found = []
    for x, d in zip(stage_in, decisions):
        target = GAIN * (x + VOS) - d * VDAC
        r = target
        for _ in range(50):
            r -= (r + scale * (c2 * r * r + c3 * r ** 3) - target) / (1 + scale * (2 * c2 * r + 3 * c3 * r * r))
        found.append(r)
    return np.array(found)


POINTS_IN = np.array([-0.475, 0.225, -0.1, -0.15, 0.025, 0.475])
POINTS_D = np.array([-1, 1, 0, -1, 0, 1])


# STAGE FIT
def test_stage_fit_recovers_a_known_stage():
    residue = _residues(POINTS_IN, POINTS_D, 3.0)
    fit = stage_fit(POINTS_IN, POINTS_D, residue, CURVE, 3.0)
    assert fit["gain"] == pytest.approx(GAIN, rel=1e-9)
    assert fit["vdac"] == pytest.approx(VDAC, rel=1e-9)
    assert fit["vos"] == pytest.approx(VOS, rel=1e-6)
    assert fit["c3"] == pytest.approx(3.0 * CURVE[2])
    assert fit["residual"] < 1e-12


def test_stage_fit_sees_a_wrong_curve_scale():
    residue = _residues(POINTS_IN, POINTS_D, 3.0)
    fit = stage_fit(POINTS_IN, POINTS_D, residue, CURVE, 0.0)
    assert fit["residual"] > 1e-6


def test_stage_fit_keeps_the_sign_of_the_offset():
    residue = _residues(POINTS_IN, POINTS_D, 3.0)
    shifted = stage_fit(POINTS_IN, POINTS_D, residue - 2 * GAIN * VOS, CURVE, 3.0)
    assert shifted["vos"] == pytest.approx(-VOS, rel=1e-3)


def test_stage_fit_needs_every_decision():
    residue = _residues(POINTS_IN, np.zeros(6), 3.0)
    with pytest.raises(ModelBenchError):
        stage_fit(POINTS_IN, np.zeros(6), residue, CURVE, 3.0)


def test_stage_fit_refuses_an_inverted_stage():
    residue = _residues(POINTS_IN, POINTS_D, 3.0)
    with pytest.raises(ModelBenchError):
        stage_fit(POINTS_IN, POINTS_D, -residue, CURVE, 3.0)


# LOOP
def _single_pole(monkeypatch, low_gain, pole_hz):
    frequency = np.logspace(5, 9.5, 200)
    gain = low_gain / (1 + 1j * frequency / pole_hz)
    monkeypatch.setattr(model.stability, "read_loop", lambda folder, loop: (frequency, gain))
    return frequency, gain


def test_feedback_scale_is_the_gain_ratio(monkeypatch):
    _single_pole(monkeypatch, 400.0, 1e8)
    # beta = T0 / A0 = 400 * 7.4e-4
    assert feedback_scale("unused", "stage1", CURVE) == pytest.approx(1 / (400.0 * 7.4e-4), rel=1e-4)


def test_feedback_scale_refuses_a_loop_without_gain(monkeypatch):
    _single_pole(monkeypatch, 0.5, 1e8)
    with pytest.raises(ModelBenchError):
        feedback_scale("unused", "stage1", CURVE)


def test_settling_time_constant_follows_the_crossover(monkeypatch):
    _single_pole(monkeypatch, 1000.0, 5e4)
    # crossover near 1000 * 50 kHz = 50 MHz
    assert model.settling_time_constant("unused", "stage1") == pytest.approx(1 / (2 * math.pi * 5e7), rel=1e-2)


# PHASE LENGTHS
def _clock_file(folder, amplify_ns):
    time = np.arange(0, 700, 0.05) * 1e-9
    phase = (time * 1e9) % 100

    def falls_at(at):
        return np.where((phase >= at) & (phase < at + 50), 0.0, 1.2)

    lines = ["time v(p1e) v(p2e) v(bclk)"]
    for row in zip(time, falls_at(50), falls_at(50 + amplify_ns), falls_at((50 + 2 * amplify_ns) % 100)):
        lines.append(" ".join(f"{value:.6e}" for value in row))
    (folder / "transfer.txt").write_text("\n".join(lines) + "\n")


def test_phase_lengths_from_the_clock_edges(tmp_path):
    _clock_file(tmp_path, 48.0)
    first, second = phase_lengths(tmp_path)
    assert first == pytest.approx(48e-9, abs=0.2e-9)
    assert second == pytest.approx(48e-9, abs=0.2e-9)


def test_phase_lengths_need_the_file(tmp_path):
    with pytest.raises(WaveError):
        phase_lengths(tmp_path)


# CONVERT'S MODEL
def test_nominal_parameters_complete_a_parameter_file(tmp_path):
    found = nominal_parameters()
    assert found["s1_vth_high_v"] == pytest.approx(0.125)
    assert found["s2_vth_low_v"] == pytest.approx(-0.125)
    stages = {f"s{stage}_{name}": value for stage in (1, 2) for name, value in
              (("gain", 2.0), ("vdac_v", 0.5), ("vos_v", 0.0), ("curve_c2", 0.0), ("curve_c3", 0.0),
               ("tau_settle_s", 3e-9), ("amplify_s", 48e-9), ("csample_f", 1e-12))}
    realmodel.write_params(tmp_path / "model.params", {**found, **stages, "temp_c": 27.0})
    assert realmodel.read_params(tmp_path / "model.params")["s1_noise_v2"] == 0.0


def test_feedback_scale_takes_the_lowest_frequency_in_either_order(monkeypatch):
    frequency, gain = _single_pole(monkeypatch, 400.0, 1e8)
    monkeypatch.setattr(model.stability, "read_loop", lambda folder, loop: (frequency[::-1], gain[::-1]))
    assert feedback_scale("unused", "stage1", CURVE) == pytest.approx(1 / (400.0 * 7.4e-4), rel=1e-4)
