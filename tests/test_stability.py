import math

import numpy as np
import pytest

from sacora import stability

FREQ = np.logspace(3, 10, 2801)


def two_pole(gain, pole1, pole2, freq=FREQ):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 gives a quadratic in w^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    f2 = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fc = math.sqrt(f2)
    return 180 - math.degrees(math.atan(fc / pole1) + math.atan(fc / pole2))


def write_loop(path, loop_gain, freq=FREQ):
    with open(path, "w") as handle:
        for f, t in zip(freq, loop_gain):
            handle.write(f" {f:.10e}  {t.real:.10e} {t.imag:.10e} \n")


# ANALYTIC MARGIN

@pytest.mark.parametrize("pole2", [20e6, 50e6, 120e6])
def test_two_pole_margin(pole2):
    expected = two_pole_margin(1000, 50e3, pole2)
    measured = stability.phase_margin(FREQ, two_pole(1000, 50e3, pole2))
    assert measured == pytest.approx(expected, abs=0.2)


def test_margin_sees_factor_of_two_and_sign():
    reference = stability.phase_margin(FREQ, two_pole(1000, 50e3, 50e6))
    doubled = stability.phase_margin(FREQ, two_pole(2000, 50e3, 50e6))
    assert abs(reference - doubled) > 5
    flipped = stability.phase_margin(FREQ, -two_pole(1000, 50e3, 50e6))
    assert abs(reference - flipped) > 90


def test_crossover_of_two_pole_loop():
    # Single dominant pole: crossover near gain times pole
    assert stability.crossover(FREQ, two_pole(1000, 10e3, 1e12)) == pytest.approx(10e6, rel=0.01)


# FAILURES

def test_no_unity_crossing_raises():
    with pytest.raises(ValueError):
        stability.phase_margin(FREQ, two_pole(1e9, 1e3, 1e12))
    with pytest.raises(ValueError):
        stability.phase_margin(FREQ, two_pole(0.5, 50e3, 50e6))


def test_not_finite_raises():
    loop_gain = two_pole(1000, 50e3, 50e6)
    loop_gain[10] = np.nan
    with pytest.raises(ValueError):
        stability.phase_margin(FREQ, loop_gain)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        stability.read_loop(tmp_path / "loop_stage1.txt")


@pytest.mark.parametrize("text", ["1e3 2.0\n1e4 1.0\n", "1e3 2.0 0.1\n1e4 nanx 0.0\n", "", "1e3 1 0\n"])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        stability.read_loop(path)


def test_main_fails_on_missing_loop(tmp_path):
    write_loop(tmp_path / "loop_stage1.txt", two_pole(1000, 50e3, 50e6))
    with pytest.raises(FileNotFoundError):
        stability.main(tmp_path)


# WORST-OF SELECTION

def write_all(folder, cm_out1_pole2, cm_first2_pole2):
    write_loop(folder / "loop_stage1.txt", two_pole(1000, 50e3, 100e6))
    write_loop(folder / "loop_stage2.txt", two_pole(1000, 50e3, 100e6))
    write_loop(folder / "loop_cm_out1.txt", two_pole(100, 500e3, cm_out1_pole2))
    write_loop(folder / "loop_cm_first1.txt", two_pole(100, 500e3, 1e9))
    write_loop(folder / "loop_cm_out2.txt", two_pole(100, 500e3, 1e9))
    write_loop(folder / "loop_cm_first2.txt", two_pole(100, 500e3, cm_first2_pole2))


@pytest.mark.parametrize("order", [(40e6, 120e6), (120e6, 40e6)])
def test_worst_common_mode_margin(tmp_path, order):
    write_all(tmp_path, *order)
    figures = stability.main(tmp_path)
    expected = two_pole_margin(100, 500e3, 40e6)
    assert figures["pm_cm_deg"] == pytest.approx(expected, abs=0.2)
    assert figures["pm_cm_deg"] < two_pole_margin(100, 500e3, 120e6) - 10


def test_worst_of_values():
    assert stability.worst([70.0, 65.0]) == 65.0
    assert stability.worst([65.0, 70.0]) == 65.0
    with pytest.raises(ValueError):
        stability.worst([])
    with pytest.raises(ValueError):
        stability.worst([60.0, float("nan")])
