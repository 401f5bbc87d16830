import numpy as np
import pytest

from sacora.linearity import figures, histogram, peak, sine_linearity
from sacora.measure import MeasureError

CODES = 1024
POINTS = 1 << 18
CYCLES = 1031


def _convert(transitions, overrange=1.02, offset=0.0):
    """Codes of a coherent sine through a quantizer with the given transitions 1 .. 1023, in LSB from zero."""
    half = CODES / 2
    k = np.arange(POINTS)
    level = half + offset + overrange * half * np.sin(2 * np.pi * CYCLES * k / POINTS + 0.1)
    return np.searchsorted(np.asarray(transitions, float), level, side="right")


def _ideal():
    return np.arange(1, CODES, dtype=float)


def _result(transitions, **options):
    return sine_linearity(histogram(_convert(transitions, **options)))


# KNOWN ANSWERS
def test_ideal_quantizer_is_linear():
    result = _result(_ideal(), offset=3.7)
    assert result.dnl.size == CODES - 2 and result.inl.size == CODES - 1
    assert np.abs(result.dnl).max() < 0.03
    assert np.abs(result.inl).max() < 0.03
    assert result.missing.size == 0


def test_wide_code_has_positive_dnl_and_narrow_neighbour_negative():
    transitions = _ideal()
    transitions[300] += 0.4          # transition into code 301: code 300 wider, code 301 narrower
    result = _result(transitions)
    assert result.dnl[300 - 1] == pytest.approx(0.4, abs=0.03)
    assert result.dnl[301 - 1] == pytest.approx(-0.4, abs=0.03)
    assert result.inl[301 - 1] == pytest.approx(0.4, abs=0.03)
    assert np.abs(np.delete(result.dnl, [299, 300])).max() < 0.03


def test_bowed_transfer_gives_its_inl():
    codes = np.arange(1, CODES)
    transitions = codes + 0.8 * np.sin(np.pi * codes / CODES)
    result = _result(transitions)
    assert result.inl.max() == pytest.approx(0.8, abs=0.03)
    assert int(np.argmax(result.inl)) + 1 == pytest.approx(512, abs=20)
    assert result.inl.min() > -0.03

    result = _result(codes - 0.8 * np.sin(np.pi * codes / CODES))
    assert result.inl.min() == pytest.approx(-0.8, abs=0.03)


def test_gain_error_leaves_end_point_linearity():
    result = _result(_ideal() * 0.99 + 2.0)
    assert np.abs(result.dnl).max() < 0.03
    assert np.abs(result.inl).max() < 0.03


def test_missing_code_is_found():
    transitions = _ideal()
    transitions[700] = transitions[699]          # code 700 has no width
    result = _result(transitions)
    assert list(result.missing) == [700]
    assert result.dnl[700 - 1] == pytest.approx(-1.0, abs=1e-9)
    assert figures(result)["missing_codes"] == 1


# WORST PICKS
@pytest.mark.parametrize("values, expected", [
    ([0.1, 0.6, -0.4], (0.6, 2)),
    ([0.1, -0.4, 0.6], (0.6, 3)),
    ([0.1, -0.6, 0.4], (-0.6, 2)),
    ([0.1, 0.4, -0.6], (-0.6, 3)),
])
def test_peak_keeps_sign_in_both_orders(values, expected):
    assert peak(values, 1) == expected


@pytest.mark.parametrize("high, low", [(0.5, -0.3), (0.3, -0.5)])
def test_figures_pick_worst_by_magnitude(high, low):
    transitions = _ideal()
    transitions[200:] += high        # code 200 wider
    transitions[600:] += low         # code 600 narrower
    found = figures(_result(transitions))
    assert found["dnl_max_lsb"] == pytest.approx(high, abs=0.03)
    assert found["dnl_min_lsb"] == pytest.approx(low, abs=0.03)
    assert found["dnl_worst_lsb"] == pytest.approx(max(high, low, key=abs), abs=0.03)
    assert found["dnl_worst_code"] == (200 if high > -low else 600)


# BAD INPUT
@pytest.mark.parametrize("codes, message", [
    ([], "non-empty"),
    ([[1, 2], [3, 4]], "non-empty vector"),
    ([1.0, 2.0, 3.5], "integers"),
    (["12", "x"], "integers"),
    ([0, 5, 1024], "must lie in"),
    ([0, -1, 7], "must lie in"),
])
def test_bad_codes_fail(codes, message):
    with pytest.raises(MeasureError, match=message):
        histogram(codes)


def test_sine_short_of_full_scale_fails():
    with pytest.raises(MeasureError, match="does not overrange"):
        _result(_ideal(), overrange=0.98)


@pytest.mark.parametrize("hits, message", [
    (np.ones(1000, dtype=int), "2\\*\\*bits"),
    (np.ones(CODES) * 1.5, "integer counts"),
    (np.r_[5, -1, np.ones(CODES - 2, dtype=int)], "negative"),
    (np.r_[0, np.ones(CODES - 1, dtype=int)], "does not overrange"),
])
def test_bad_hits_fail(hits, message):
    with pytest.raises(MeasureError, match=message):
        sine_linearity(hits)
