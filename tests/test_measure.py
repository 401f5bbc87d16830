from pathlib import Path

import numpy as np
import pytest

from sacora.measure import (LSB, LSB_BE, MeasureError, cal_error_lsb, calibrated_weights, corrected,
                            decision_mismatches, direct_weights, fit_residue, gain_error_pct, ramp_points,
                            read_cosim_log, residue_match_mv, weight_error_pct)

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE_LOG = CASES / "cosim_sample.log"


def _bump_error_lsb(vin, index, slope, bump):
    # A bump of one point both leaves a residual and tilts the fitted line
    centred = vin - vin.mean()
    leverage = 1.0 / vin.size + centred[index] ** 2 / np.sum(centred ** 2)
    fitted_slope = slope + bump * centred[index] / np.sum(centred ** 2)
    return abs(bump) * (1.0 - leverage) / abs(fitted_slope) / LSB


def _decide(v, high=0.125, low=-0.125):
    return np.where(v > high, 1.0, np.where(v > low, 0.0, -1.0))


# RAMP
def test_ramp_points():
    vin = ramp_points()
    assert vin.size == 128
    assert vin[0] == pytest.approx(-0.49609375, abs=1e-15)
    assert vin[-1] == pytest.approx(0.49609375, abs=1e-15)
    assert np.allclose(np.diff(vin), 7.8125e-3, rtol=0, atol=1e-15)
    assert np.min(np.abs(np.abs(vin) - 0.125)) == pytest.approx(3.90625e-3)


def test_ramp_points_offset():
    vin = ramp_points(128, offset=0.3)
    assert vin[0] == pytest.approx(-0.5 + 0.3 / 128)
    assert np.diff(vin) == pytest.approx(np.full(127, 1 / 128))
    assert ramp_points(128, offset=0.3)[5] < ramp_points(128, offset=0.7)[5]


@pytest.mark.parametrize("offset", [-0.1, 1.0, "half", None])
def test_ramp_points_rejects_bad_offset(offset):
    with pytest.raises(MeasureError):
        ramp_points(128, offset=offset)


@pytest.mark.parametrize("count", [0, 1, 2.5, "128", True, None])
def test_ramp_points_rejects_bad_count(count):
    with pytest.raises(MeasureError):
        ramp_points(count)


# CALIBRATED ERROR
@pytest.mark.parametrize("bump_lsb", [0.75, -0.75])
@pytest.mark.parametrize("slope", [13107.2, 4.0, -2.5])
def test_cal_error_known_bump(bump_lsb, slope):
    vin = ramp_points()
    index = 40
    y = slope * vin + 2048.0
    bump = bump_lsb * LSB * slope
    y[index] += bump
    expected = _bump_error_lsb(vin, index, slope, bump)
    assert expected == pytest.approx(abs(bump_lsb), rel=0.02)
    assert cal_error_lsb(vin, y) == pytest.approx(expected, rel=1e-9)


def test_cal_error_ignores_gain_and_offset():
    vin = ramp_points()
    y = 4.0 * vin
    y[10] += 0.5 * LSB * 4.0
    reference = cal_error_lsb(vin, y)
    assert cal_error_lsb(vin, 3.0 * y + 100.0) == pytest.approx(reference, rel=1e-9)


def test_cal_error_takes_largest_of_two_bumps():
    vin = ramp_points()
    for first, second in ((0.3, -0.9), (-0.9, 0.3)):
        y = vin.copy()
        y[20] += first * LSB
        y[100] += second * LSB
        assert 0.85 < cal_error_lsb(vin, y) < 0.9


def test_cal_error_straight_line_is_zero():
    vin = ramp_points()
    assert cal_error_lsb(vin, 7.0 * vin - 1.0) < 1e-9


@pytest.mark.parametrize("vin, y", [
    ([], []),
    ([0.1, 0.2], [1.0, 2.0]),
    ([0.1, 0.2, 0.3], [1.0, 2.0]),
    ([0.1, 0.2, 0.3], [1.0, "x", 3.0]),
    ([0.1, 0.2, np.nan], [1.0, 2.0, 3.0]),
    ([0.1, 0.1, 0.1], [1.0, 2.0, 3.0]),
    ([0.1, 0.2, 0.3], [5.0, 5.0, 5.0]),
    ([[0.1, 0.2], [0.3, 0.4]], [[1.0, 2.0], [3.0, 4.0]]),
])
def test_cal_error_rejects_bad_input(vin, y):
    with pytest.raises(MeasureError):
        cal_error_lsb(vin, y)


# RESIDUE FITS
def test_fit_residue_stage_one():
    vin = ramp_points()
    d1 = _decide(vin, 0.14, -0.135)
    gain, vdac, offset = 1.9796, 0.50612, 2.3e-3
    residue = gain * vin - d1 * vdac + offset
    assert fit_residue(vin, d1, residue) == pytest.approx((gain, vdac, offset), rel=1e-9)


def test_fit_residue_stage_two_from_stage_one():
    vin = ramp_points()
    d1 = _decide(vin)
    residue1 = 2.02 * vin - d1 * 0.497 - 1.0e-3
    d2 = _decide(residue1, 0.113, -0.117)
    residue2 = 1.9861 * residue1 - d2 * 0.4928 + 4.0e-4
    gain, vdac, offset = fit_residue(residue1, d2, residue2)
    assert gain == pytest.approx(1.9861, rel=1e-9)
    assert vdac == pytest.approx(0.4928, rel=1e-9)
    assert offset == pytest.approx(4.0e-4, rel=1e-6)


def test_fit_residue_least_squares_with_noise():
    rng = np.random.default_rng(7)
    vin = ramp_points()
    d = _decide(vin)
    residue = 2.01 * vin - d * 0.5 + rng.normal(0.0, 1e-4, vin.size)
    gain, vdac, offset = fit_residue(vin, d, residue)
    assert gain == pytest.approx(2.01, abs=1e-4)
    assert vdac == pytest.approx(0.5, abs=1e-4)
    assert offset == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("v_in, d, v_res", [
    ([], [], []),
    ([0.1, 0.2, 0.3, 0.4], [0, 0, 1], [0.2, 0.4, 0.1, 0.3]),
    ([0.1, 0.2, 0.3, 0.4], [0, 0, 1, 2], [0.2, 0.4, 0.1, 0.3]),
    ([0.1, 0.2, 0.3, 0.4], [0, 0, 0, 0], [0.2, 0.4, 0.6, 0.8]),
    ([0.1, 0.2, 0.3, 0.4], [0, 0, 1, 1], [0.2, "garbled", 0.1, 0.3]),
    ([0.1, 0.2, 0.3, np.inf], [0, 0, 1, 1], [0.2, 0.4, 0.1, 0.3]),
])
def test_fit_residue_rejects_bad_input(v_in, d, v_res):
    with pytest.raises(MeasureError):
        fit_residue(v_in, d, v_res)


# WEIGHTS AND GAINS
def test_direct_weights_nominal():
    w1, w2 = direct_weights(2.0, 0.5, 0.5)
    assert w1 == pytest.approx(3276.8, rel=1e-12)
    assert w2 == pytest.approx(1638.4, rel=1e-12)


def test_direct_weights_unequal_stages():
    w1, w2 = direct_weights(1.98, 0.51, 0.49)
    assert w1 == pytest.approx(1.98 * 0.51 / LSB_BE, rel=1e-12)
    assert w2 == pytest.approx(0.49 / LSB_BE, rel=1e-12)
    assert w1 == pytest.approx(3308.91264, rel=1e-7)
    assert w2 == pytest.approx(1605.6320, rel=1e-7)


@pytest.mark.parametrize("arguments", [(0.0, 0.5, 0.5), (2.0, -0.5, 0.5), (2.0, 0.5, "x"),
                                       (np.nan, 0.5, 0.5)])
def test_direct_weights_rejects_bad_input(arguments):
    with pytest.raises(MeasureError):
        direct_weights(*arguments)


def test_weight_error_pct_both_orders():
    assert weight_error_pct(1639.2, 1638.4) == pytest.approx(100 * 0.8 / 1638.4, rel=1e-12)
    assert weight_error_pct(1637.6, 1638.4) == pytest.approx(100 * 0.8 / 1638.4, rel=1e-12)
    assert weight_error_pct(1638.4, 1639.2) == pytest.approx(100 * 0.8 / 1639.2, rel=1e-12)
    assert weight_error_pct(3276.8, 3276.8) == 0.0


@pytest.mark.parametrize("arguments", [(1638.4, 0.0), (1638.4, -1.0), ("x", 1638.4),
                                       (np.nan, 1638.4), (1638.4, None)])
def test_weight_error_pct_rejects_bad_input(arguments):
    with pytest.raises(MeasureError):
        weight_error_pct(*arguments)


def test_gain_error_pct_signed():
    assert gain_error_pct(1.99) == pytest.approx(-0.5, rel=1e-12)
    assert gain_error_pct(2.02) == pytest.approx(1.0, rel=1e-12)
    assert gain_error_pct(2.0) == 0.0


@pytest.mark.parametrize("gain", [0.0, -2.0, "two", np.inf])
def test_gain_error_pct_rejects_bad_input(gain):
    with pytest.raises(MeasureError):
        gain_error_pct(gain)


# COSIMULATION LOG
def test_read_cosim_log_sample():
    log = read_cosim_log(SAMPLE_LOG)
    assert log["time_ns"].size == 85
    assert np.all(np.diff(log["time_ns"]) > 99.0)
    first = int(np.argmax(log["ready"] == 1))
    assert log["time_ns"][first] == pytest.approx(7600.15, abs=0.1)
    assert np.all(log["ready"][first:] == 1)
    assert log["w1"][-1] == 512.0
    assert log["w2"][-1] == 1024.0
    assert log["calhold"][first - 1] == 1 and log["calhold"][first] == 0
    assert set(np.unique(log["f1d"])) == {-1.0, 0.0, 1.0}


def _write(tmp_path, text):
    path = tmp_path / "cosim.log"
    path.write_text(text)
    return path


def test_read_cosim_log_missing(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_cosim_log(tmp_path / "cosim.log")


def test_read_cosim_log_empty(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_cosim_log(_write(tmp_path, ""))


def test_read_cosim_log_header_only(tmp_path):
    header = SAMPLE_LOG.read_text().splitlines()[0]
    with pytest.raises(MeasureError, match="no samples"):
        read_cosim_log(_write(tmp_path, header + "\n"))


def test_read_cosim_log_missing_header(tmp_path):
    rows = SAMPLE_LOG.read_text().splitlines()[1:]
    with pytest.raises(MeasureError, match="header"):
        read_cosim_log(_write(tmp_path, "\n".join(rows) + "\n"))


def test_read_cosim_log_wrong_column_count(tmp_path):
    lines = SAMPLE_LOG.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    with pytest.raises(MeasureError, match=":6: 13 columns"):
        read_cosim_log(_write(tmp_path, "\n".join(lines) + "\n"))


@pytest.mark.parametrize("bad", ["x", "nan", "1.2.3"])
def test_read_cosim_log_garbled_value(tmp_path, bad):
    lines = SAMPLE_LOG.read_text().splitlines()
    fields = lines[3].split()
    fields[5] = bad
    lines[3] = " ".join(fields)
    with pytest.raises(MeasureError, match=":4:"):
        read_cosim_log(_write(tmp_path, "\n".join(lines) + "\n"))


def test_read_cosim_log_truncated_last_line(tmp_path):
    text = SAMPLE_LOG.read_text()
    with pytest.raises(MeasureError, match="columns"):
        read_cosim_log(_write(tmp_path, text[:-20]))


# CORRECTION
def test_corrected_known_codes():
    y = corrected([2048, 100, 4000], [1, -1, 0], [-1, 1, 0], 3276.8125, 1638.375)
    assert y == pytest.approx([2048 + 3276.8125 - 1638.375, 100 - 3276.8125 + 1638.375, 4000.0], abs=1e-12)


def test_corrected_weights_each_their_own_stage():
    b, d1, d2 = [2048, 2048], [1, 0], [0, 1]
    assert corrected(b, d1, d2, 3000.0, 1500.0) == pytest.approx([5048.0, 3548.0])
    assert corrected(b, d1, d2, 1500.0, 3000.0) == pytest.approx([3548.0, 5048.0])


@pytest.mark.parametrize("arguments", [
    ([2048], [2], [0], 3276.8, 1638.4),
    ([2048, 2048], [1], [0, 0], 3276.8, 1638.4),
    ([2048], [1], [0], 0.0, 1638.4),
    ([2048], [1], [0], 3276.8, float("nan")),
    (["x"], [1], [0], 3276.8, 1638.4),
    ([], [], [], 3276.8, 1638.4),
])
def test_corrected_rejects_bad_input(arguments):
    with pytest.raises(MeasureError):
        corrected(*arguments)


def test_calibrated_weights_from_sample_log():
    w1, w2, ready_ns = calibrated_weights(read_cosim_log(SAMPLE_LOG))
    assert (w1, w2) == (512.0, 1024.0)
    assert ready_ns == pytest.approx(7600.15, abs=0.1)


def test_calibrated_weights_take_the_first_ready_record():
    logic = {"time_ns": np.array([100.0, 200.0, 300.0, 400.0]), "ready": np.array([0, 0, 1, 1]),
             "w1": np.array([3276.8, 3276.8, 3250.0, 3300.0]), "w2": np.array([1638.4, 1638.4, 1630.0, 1640.0])}
    assert calibrated_weights(logic) == (3250.0, 1630.0, 300.0)


def test_calibrated_weights_reject_a_log_without_ready():
    logic = {"time_ns": np.array([100.0, 200.0]), "ready": np.array([0, 0]),
             "w1": np.array([3276.8, 3276.8]), "w2": np.array([1638.4, 1638.4])}
    with pytest.raises(MeasureError, match="never reported ready"):
        calibrated_weights(logic)
    with pytest.raises(MeasureError, match="no column"):
        calibrated_weights({"time_ns": logic["time_ns"], "ready": logic["ready"]})


# MODEL AGREEMENT
def test_residue_match_takes_the_largest_difference_of_either_sign():
    transistor = np.array([0.1, -0.2, 0.3, 0.0])
    assert residue_match_mv(transistor + [0.0, 0.0, 0.0, -1.2e-3], transistor) == pytest.approx(1.2)
    assert residue_match_mv(transistor + [0.8e-3, 0.0, 0.0, -0.3e-3], transistor) == pytest.approx(0.8)
    assert residue_match_mv(transistor + [-0.3e-3, 0.0, 0.0, 0.8e-3], transistor) == pytest.approx(0.8)
    assert residue_match_mv(transistor, transistor) == 0.0


def test_residue_match_rejects_bad_records():
    with pytest.raises(MeasureError):
        residue_match_mv([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        residue_match_mv([0.1, float("nan")], [0.1, 0.2])
    with pytest.raises(MeasureError):
        residue_match_mv("garbled", [0.1])


def test_decision_mismatches_counts_either_stage():
    d1, d2 = [1, 0, -1, 0], [0, 0, 1, -1]
    assert decision_mismatches(d1, d2, d1, d2) == 0
    assert decision_mismatches([1, 1, -1, 0], d2, d1, d2) == 1
    assert decision_mismatches([1, 1, -1, 0], [0, 0, 1, 1], d1, d2) == 2
    assert decision_mismatches([1, 1, -1, 0], [0, 1, 1, -1], d1, d2) == 1
    with pytest.raises(MeasureError):
        decision_mismatches([2, 0, -1, 0], d2, d1, d2)
    with pytest.raises(MeasureError):
        decision_mismatches([1, 0], d2, d1, d2)
