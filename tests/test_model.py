import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sacora import realmodel
from sacora.measure import LSB, LSB_BE, ramp_points
from sacora.realmodel import ModelError, ParamError, read_params, run_match, run_sine, write_params
from sacora.spectrum import snr_db, sndr_db

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
GAIN_ERROR = CASES / "model_gain_error.params"
NOISE_DELAY = CASES / "model_noise_delay.params"

BOLTZMANN = 1.380649e-23
BIN = 2039
POINTS = 4096
PERIOD = 100e-9
AMPLITUDE = 0.5 * 10 ** (-0.5 / 20)
SIGNAL_POWER = AMPLITUDE ** 2 / 2


def _decide(v):
    return np.where(v > 0.125, 1, np.where(v > -0.125, 0, -1))


# PARAMETER FILES
def test_ideal_params_read():
    values = read_params(IDEAL)
    assert set(values) == set(realmodel.NAMES)
    assert len(realmodel.NAMES) == 38
    assert values["s1_gain"] == 2.0
    assert values["s2_csample_f"] == 0.5e-12
    assert values["tau_level_v_4"] == 0.84


def test_params_round_trip(tmp_path):
    values = read_params(NOISE_DELAY)
    values["s2_vos_v"] = -1.0 / 3.0
    write_params(tmp_path / "copy.params", values)
    assert read_params(tmp_path / "copy.params") == values


def _edit(text, name, line):
    lines = [row for row in text.splitlines() if not row.startswith(f"{name} ")]
    return "\n".join(lines + ([line] if line else [])) + "\n"


BAD_FILES = {
    "missing": (lambda text: _edit(text, "s2_vth_low_v", None), "s2_vth_low_v is missing"),
    "unknown": (lambda text: text + "s3_gain = 2\n", "unknown parameter 's3_gain'"),
    "repeated": (lambda text: text + "s1_gain = 2\n", "s1_gain is given twice"),
    "garbled": (lambda text: _edit(text, "s1_vdac_v", "s1_vdac_v = 0.5V"), "is not a number"),
    "not_a_number": (lambda text: _edit(text, "s1_vos_v", "s1_vos_v = nan"), "is not a number"),
    "infinite": (lambda text: _edit(text, "s2_gain", "s2_gain = 1e999"), "is not finite"),
    "no_equals": (lambda text: _edit(text, "temp_c", "temp_c 27"), "expected name = value"),
    "negative_noise": (lambda text: _edit(text, "s1_noise_v2", "s1_noise_v2 = -1e-9"), "must not be negative"),
    "falling_levels": (lambda text: _edit(text, "tau_level_v_3", "tau_level_v_3 = 0.5"), "must lie above"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_param_file_fails_in_python(tmp_path, case):
    edit, _ = BAD_FILES[case]
    path = tmp_path / f"{case}.params"
    path.write_text(edit(IDEAL.read_text()))
    with pytest.raises(ParamError):
        read_params(path)


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_param_file_fails_in_model(image, tmp_path, case):
    edit, message = BAD_FILES[case]
    path = tmp_path / f"{case}.params"
    path.write_text(edit(IDEAL.read_text()))
    with pytest.raises(ModelError, match="vvp exited with 1") as error:
        run_match(path, tmp_path / "run", [0.1], [0], [0])
    assert message in str(error.value)
    assert not (tmp_path / "run" / "match.txt").exists()


def test_missing_param_file_fails(image, tmp_path):
    with pytest.raises(ParamError):
        read_params(tmp_path / "absent.params")
    with pytest.raises(ModelError, match="cannot open parameter file"):
        run_match(tmp_path / "absent.params", tmp_path, [0.1], [0], [0])


def test_write_params_rejects_bad_sets(tmp_path):
    values = read_params(IDEAL)
    with pytest.raises(ParamError):
        write_params(tmp_path / "a.params", {**values, "s3_gain": 2.0})
    with pytest.raises(ParamError):
        write_params(tmp_path / "b.params", {k: v for k, v in values.items() if k != "temp_c"})
    with pytest.raises(ParamError):
        write_params(tmp_path / "c.params", {**values, "s1_gain": float("inf")})
    with pytest.raises(ParamError):
        write_params(tmp_path / "d.params", {**values, "s1_gain": "two"})


# MATCH MODE
@pytest.fixture(scope="module")
def ramp():
    # Every seventh sample forces the other side of stage 1's decision, so the
    # residue follows the force and not the model's own comparators.
    vin = ramp_points(128)
    d1 = _decide(vin)
    d1[::7] = np.where(d1[::7] > 0, -1, 1)
    d2 = _decide(2 * vin - 0.5 * d1)
    d2[3::11] = -d2[3::11]
    return vin, d1, d2


def test_ideal_stages_match_equations(image, tmp_path, ramp):
    vin, d1, d2 = ramp
    result = run_match(IDEAL, tmp_path, vin, d1, d2)
    res1 = 2 * vin - 0.5 * d1
    assert np.max(np.abs(result.res1 - res1)) < 1e-6
    assert np.max(np.abs(result.res2 - (2 * res1 - 0.5 * d2))) < 1e-6
    assert np.array_equal(result.own1, _decide(vin))
    assert np.array_equal(result.own2, _decide(res1))
    assert np.any(result.own1 != d1)


def test_stage1_gain_error_appears_in_res1(image, tmp_path, ramp):
    vin, d1, d2 = ramp
    result = run_match(GAIN_ERROR, tmp_path, vin, d1, d2)
    error = result.res1 - (2 * vin - 0.5 * d1)
    assert np.max(np.abs(error - (-0.02 * vin))) < 1e-6
    assert error[vin > 0.4].max() < -0.008
    assert error[vin < -0.4].min() > 0.008
    assert np.max(np.abs(result.res2 - (2 * result.res1 - 0.5 * d2))) < 1e-6


def test_garbled_forces_file_fails(image, tmp_path):
    forces = tmp_path / "forces.txt"
    for text in ("0.1 0 0\n0.2 2 0\n", "0.1 0\n", "x 0 0\n", "\n"):
        forces.write_text(text)
        result = subprocess.run(["vvp", "-n", str(image), "+mode=match", f"+params={IDEAL}",
                                 f"+forces={forces}", f"+out={tmp_path / 'out.txt'}", "+noise=0"],
                                capture_output=True, text=True)
        assert result.returncode != 0, text
        assert not (tmp_path / "out.txt").exists()


@pytest.mark.parametrize("arguments", [
    ["+mode=match", "+noise=x"],
    ["+mode=match", "+noise=0", "+seed=1a"],
    ["+mode=match"],
    ["+mode=sine", "+avg=16"],
    ["+mode=sine", "+dbfs=abc"],
    ["+mode=ramp"],
])
def test_bad_plusargs_fail(image, tmp_path, arguments):
    forces = tmp_path / "forces.txt"
    forces.write_text("0.1 0 0\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={IDEAL}", f"+forces={forces}",
                             f"+out={tmp_path / 'out.txt'}", *arguments],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_match_rejects_bad_inputs(tmp_path):
    with pytest.raises(ModelError):
        run_match(IDEAL, tmp_path, [0.1, 0.2], [0, 2], [0, 0])
    with pytest.raises(ModelError):
        run_match(IDEAL, tmp_path, [0.1, 0.2], [0], [0, 0])
    with pytest.raises(ModelError):
        run_match(IDEAL, tmp_path, [0.1, np.nan], [0, 0], [0, 0])
    with pytest.raises(ModelError):
        run_match(IDEAL, tmp_path, [], [], [])


# OUTPUT FILES
def test_short_or_garbled_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    with pytest.raises(ModelError):
        realmodel.read_sine(path)
    path.write_text("w1 3276.8\nw2 1638.4\n" + "512\n" * (POINTS - 1))
    with pytest.raises(ModelError, match="lines"):
        realmodel.read_sine(path)
    path.write_text("w1 3276.8\nw2 x\n" + "512\n" * POINTS)
    with pytest.raises(ModelError):
        realmodel.read_sine(path)
    path.write_text("w1 3276.8\nw2 1638.4\n" + "512\n" * (POINTS - 1) + "1024\n")
    with pytest.raises(ModelError, match="10-bit"):
        realmodel.read_sine(path)
    path.write_text("0.1 0.2 0 1\n0.1 0.2 0\n")
    with pytest.raises(ModelError):
        realmodel.read_match(path, 2)
    with pytest.raises(ModelError, match="lines"):
        realmodel.read_match(path, 3)


def test_missing_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(realmodel, "IMAGE", tmp_path / "absent.vvp")
    with pytest.raises(ModelError, match="make rtl"):
        run_sine(IDEAL, tmp_path)


# SINE MODE
def _expected_snr_db(values, noise=True, amplify_at_input=False):
    """Input-referred kT/C, amplify noise and quantization against the -0.5 dBFS sine."""
    g1, g2 = values["s1_gain"], values["s2_gain"]
    quantization = LSB ** 2 / 12 + (LSB_BE / (g1 * g2)) ** 2 / 12
    if not noise:
        return 10 * math.log10(SIGNAL_POWER / quantization)
    kelvin = values["temp_c"] + 273.15
    amplify1 = values["s1_noise_v2"] if amplify_at_input else values["s1_noise_v2"] / g1 ** 2
    noise = (2 * BOLTZMANN * kelvin / values["s1_csample_f"] + amplify1
             + 2 * BOLTZMANN * kelvin / values["s2_csample_f"] / g1 ** 2
             + values["s2_noise_v2"] / (g1 * g2) ** 2)
    return 10 * math.log10(SIGNAL_POWER / (noise + quantization))


@pytest.fixture(scope="module")
def ideal_sine(image, tmp_path_factory):
    return run_sine(IDEAL, tmp_path_factory.mktemp("ideal"), avg=6, noise=False)


@pytest.fixture(scope="module")
def noisy_sine(image, tmp_path_factory):
    return run_sine(NOISE_DELAY, tmp_path_factory.mktemp("noise"), avg=6, seed=1, noise=True)


def test_ideal_weights(ideal_sine):
    assert ideal_sine.w2 == pytest.approx(1638.4, rel=1e-3)
    assert ideal_sine.w1 == pytest.approx(3276.8, rel=1e-3)


def test_ideal_sndr_is_ten_bit(ideal_sine):
    assert ideal_sine.codes.size == POINTS
    expected = _expected_snr_db(read_params(IDEAL), noise=False)
    assert expected == pytest.approx(61.44, abs=0.01)
    assert sndr_db(ideal_sine.codes, BIN) == pytest.approx(expected, abs=0.5)


def test_amplify_noise_sets_snr(noisy_sine):
    values = read_params(NOISE_DELAY)
    measured = snr_db(noisy_sine.codes, BIN)
    assert measured == pytest.approx(_expected_snr_db(values), abs=0.5)
    assert abs(measured - _expected_snr_db(values, amplify_at_input=True)) > 3.0
    assert sndr_db(noisy_sine.codes, BIN) < measured


def _third_harmonic(record):
    # Phase of the folded third harmonic against three times the signal's, so
    # the figure does not depend on where the record starts
    spectrum = np.fft.rfft(record)
    third = 3 * BIN % POINTS
    harmonic = spectrum[third] if third <= POINTS // 2 else np.conj(spectrum[POINTS - third])
    unit = spectrum[BIN] / abs(spectrum[BIN])
    return harmonic / unit ** 3 / abs(spectrum[BIN])


def _tracked_samples(values, sign=1.0, swap=False):
    levels = [values[f"tau_level_v_{i}"] for i in range(5)]
    rise = [values[f"tau_rise_s_{i}"] for i in range(5)]
    fall = [values[f"tau_fall_s_{i}"] for i in range(5)]
    if swap:
        rise, fall = fall, rise
    omega = 2 * np.pi * BIN / (POINTS * PERIOD)
    t = PERIOD / 2 + PERIOD * np.arange(POINTS)
    vin = AMPLITUDE * np.sin(omega * t)
    slope = AMPLITUDE * omega * np.cos(omega * t)

    def side(level, rate):
        delay = np.where(rate > 0, np.interp(level, levels, rise), np.interp(level, levels, fall))
        return level - sign * delay * rate

    return side(0.6 + vin / 2, slope / 2) - side(0.6 - vin / 2, -slope / 2)


def test_sampling_delay_sets_third_harmonic(noisy_sine):
    values = read_params(NOISE_DELAY)
    measured = _third_harmonic(noisy_sine.codes)
    expected = _third_harmonic(_tracked_samples(values))
    assert 20 * math.log10(abs(expected)) == pytest.approx(-58.7, abs=0.2)
    assert abs(measured - expected) < 0.25 * abs(expected)
    for wrong in (_tracked_samples(values, sign=-1.0), _tracked_samples(values, swap=True),
                  _tracked_samples(values, sign=2.0)):
        assert abs(measured - _third_harmonic(wrong)) > 0.6 * abs(expected)
