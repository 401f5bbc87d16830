import numpy as np
import pytest

from sacora.convert import BenchError, busy_figures
from sacora.measure import LSB, LSB_BE, corrected, ramp_points

W1, W2 = 3276.8, 1638.4


def _ramp():
    vin = ramp_points()
    d1 = np.where(vin > 0.125, 1.0, np.where(vin > -0.125, 0.0, -1.0))
    residue1 = 2.0 * vin - 0.5 * d1
    d2 = np.where(residue1 > 0.125, 1.0, np.where(residue1 > -0.125, 0.0, -1.0))
    residue2 = 2.0 * residue1 - 0.5 * d2
    b = np.round(residue2 / LSB_BE + 2048.0)
    return {"vin": vin, "d1": d1, "d2": d2, "b": b, "y": corrected(b, d1, d2, W1, W2)}


FOUND = {"weight1": W1, "weight2": W2, "weight1_direct": W1, "weight2_direct": W2}


def test_busy_figures_zero_when_the_sine_leaves_the_weights():
    found = busy_figures(FOUND, _ramp(), {0: (W1, W2), 90: (W1, W2)})
    assert found["busy_weight1_error_pct"] == 0.0
    assert found["busy_weight2_error_pct"] == 0.0
    assert found["busy_cal_error_lsb"] < 0.05
    assert found["busy90_weight2"] == W2


def test_busy_figures_known_weight_error():
    # W2 one per cent high adds 16.4 codes times D2 to Y, and the best-fit line takes up the part of D2 that
    # is straight in Vin. The ramp's quantization leaves at most half a code, 0.04 LSB at 12.8 codes an LSB.
    ramp = _ramp()
    found = busy_figures(FOUND, ramp, {0: (W1, 1.01 * W2)})
    assert found["busy_weight2_error_pct"] == pytest.approx(1.0)
    assert found["busy_weight1_error_pct"] == 0.0
    bent = ramp["d2"] - np.polyval(np.polyfit(ramp["vin"], ramp["d2"], 1), ramp["vin"])
    expected = 0.01 * W2 * np.max(np.abs(bent)) * LSB_BE / 4.0 / LSB
    assert found["busy_cal_error_lsb"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("order", [(0, 90), (90, 0)])
def test_busy_figures_take_the_worse_phase_of_each_figure(order):
    weights = {0: (1.003 * W1, W2), 90: (W1, 0.998 * W2)}
    found = busy_figures(FOUND, _ramp(), {phase: weights[phase] for phase in order})
    assert found["busy_weight1_error_pct"] == pytest.approx(0.3)
    assert found["busy_weight2_error_pct"] == pytest.approx(0.2)
    one = busy_figures(FOUND, _ramp(), {0: weights[0]})["busy_cal_error_lsb"]
    other = busy_figures(FOUND, _ramp(), {90: weights[90]})["busy_cal_error_lsb"]
    assert one != other
    assert found["busy_cal_error_lsb"] == max(one, other)


def test_busy_figures_check_the_logic_equation():
    ramp = _ramp()
    ramp["y"] = ramp["y"] + ramp["d2"] * 0.5
    with pytest.raises(BenchError, match="logic's Y"):
        busy_figures(FOUND, ramp, {0: (W1, W2)})


def test_busy_figures_need_a_calibration():
    with pytest.raises(BenchError, match="no calibration"):
        busy_figures(FOUND, _ramp(), {})
