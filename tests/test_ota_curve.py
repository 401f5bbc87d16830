import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sacora.ota_curve import WAVES, CurveError, fit_curve, main, read_curve
from sacora.waves import WaveError

CASES = Path(__file__).resolve().parent / "cases"
C1, C2, C3 = 7.4e-4, 2.0e-5, 1.4e-4


def _curve(c0=0.0, c1=C1, c2=C2, c3=C3, top=1.1, points=441):
    vod = np.linspace(-top, top, points)
    return c0 + c1 * vod + c2 * vod ** 2 + c3 * vod ** 3, vod


# KNOWN CURVES
def test_cubic_is_recovered():
    vid, vod = _curve(c0=3e-6)
    curve = fit_curve(vid, vod)
    assert curve.c1 == pytest.approx(C1, rel=1e-9)
    assert curve.c2 == pytest.approx(C2, rel=1e-6)
    assert curve.c3 == pytest.approx(C3, rel=1e-6)
    assert curve.offset_v == pytest.approx(3e-6, rel=1e-6)
    assert curve.residual_v < 1e-12


def test_gain_is_the_slope_at_zero_output():
    # A fifth-order term moves the fitted c1 but not the slope at zero
    vid, vod = _curve()
    vid = vid + 2e-4 * vod ** 5
    curve = fit_curve(vid, vod)
    assert curve.gain_db == pytest.approx(20 * math.log10(1 / C1), abs=2e-3)
    assert abs(curve.c1 - C1) > 1e-6


def test_gain_follows_an_input_offset():
    vid, vod = _curve(c0=-2e-4)
    assert fit_curve(vid, vod).gain_db == pytest.approx(20 * math.log10(1 / C1), abs=2e-3)


def test_points_outside_the_span_are_left_out():
    vid, vod = _curve()
    bent = vid + np.where(np.abs(vod) > 0.5, 1e-3 * np.sign(vod) * (np.abs(vod) - 0.5) ** 2, 0.0)
    inside = fit_curve(bent, vod)
    assert (inside.c1, inside.c2, inside.c3) == pytest.approx((C1, C2, C3), rel=1e-6)
    assert fit_curve(bent, vod, span=1.0).c3 != pytest.approx(C3, rel=1e-2)


@pytest.mark.parametrize("bumps", [(2e-6, -5e-7), (-5e-7, 2e-6)])
def test_residual_is_the_largest_distance(bumps):
    vid, vod = _curve(c2=0.0, c3=0.0, top=0.5, points=101)
    error = np.zeros(vid.size)
    error[[20, 70]] = bumps
    matrix = np.column_stack([vod ** power for power in range(4)])
    left = error - matrix @ np.linalg.lstsq(matrix, error, rcond=None)[0]
    curve = fit_curve(vid + error, vod)
    assert curve.residual_v == pytest.approx(np.max(np.abs(left)), rel=1e-6)
    assert curve.residual_v > 1.5e-6


# BAD INPUT
def test_falling_output_fails():
    vid, vod = _curve()
    with pytest.raises(CurveError):
        fit_curve(vid, -vod)


def test_short_sweep_fails():
    vid, vod = _curve(top=0.45)
    with pytest.raises(CurveError, match="spans"):
        fit_curve(vid, vod)


def test_few_points_fail():
    vid, vod = _curve(points=15)
    with pytest.raises(CurveError, match="points inside"):
        fit_curve(vid, vod)


@pytest.mark.parametrize("change", ["nan", "length", "order", "span"])
def test_garbled_input_fails(change):
    vid, vod = _curve()
    span = 0.5
    if change == "nan":
        vod[10] = np.nan
    elif change == "length":
        vod = vod[:-1]
    elif change == "order":
        vid = vid[::-1]
    else:
        span = -0.5
    with pytest.raises(CurveError):
        fit_curve(vid, vod, span)


# FILES
def test_reads_the_recorded_run(tmp_path, capsys):
    shutil.copy(CASES / "ota_curve_tt.txt", tmp_path / WAVES)
    vid, vod1, vod2 = read_curve(tmp_path)
    assert vid.size == vod1.size == vod2.size
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {f"ota{k}_{name}" for k in (1, 2)
                            for name in ("gain_db", "c1", "c2", "c3", "fit_residual_uv")}
    for k in (1, 2):
        assert 60 < float(printed[f"ota{k}_gain_db"]) < 65
        assert 20 * math.log10(1 / float(printed[f"ota{k}_c1"])) == pytest.approx(
            float(printed[f"ota{k}_gain_db"]), abs=0.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_curve(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    (tmp_path / WAVES).write_text("v-sweep vid vod1\n0 0 0\n1e-5 1e-5 1e-2\n2e-5 2e-5 2e-2\n")
    with pytest.raises(CurveError, match="vod2"):
        read_curve(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / WAVES).write_text("v-sweep vid vod1 vod2\n0 0 0 0\n1e-5 1e-5 x 1e-2\n2e-5 2e-5 2e-2 2e-2\n")
    assert main([str(tmp_path)]) == 1
