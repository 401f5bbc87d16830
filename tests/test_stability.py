import math
import shutil
import subprocess
from pathlib import Path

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


def write_pair(path, first, second, freq=FREQ):
    with open(path, "w") as handle:
        for f, a, b in zip(freq, first, second):
            handle.write(f" {f:.10e}  {a.real:.10e} {a.imag:.10e}  {b.real:.10e} {b.imag:.10e} \n")


def write_loop(folder, name, loop_gain, freq=FREQ):
    """Injection files of a cut with equal resistances on both sides, whose loop gain is loop_gain.

    With a driving side G, R and a driven side R, T = G*R/2 and both ratios are G*R + 1.
    """
    ratio = 2 * np.asarray(loop_gain) + 1
    ones = np.ones_like(ratio)
    write_pair(folder / f"loop_{name}_v.txt", -ratio, ones, freq)
    write_pair(folder / f"loop_{name}_i.txt", ratio, ones, freq)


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
    write_loop(tmp_path, "stage1", two_pole(1000, 50e3, 50e6))
    (tmp_path / "loop_stage1_i.txt").unlink()
    with pytest.raises(FileNotFoundError):
        stability.read_loop(tmp_path, "stage1")


@pytest.mark.parametrize("text", ["1e3 2.0 0.1\n1e4 1.0 0.1\n", "1e3 2 0.1 1 0\n1e4 nanx 0.0 1 0\n", "",
                                  "1e3 1 0 1 0\n"])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        stability.read_pair(path)


def test_injections_on_different_frequencies_fail(tmp_path):
    write_loop(tmp_path, "stage1", two_pole(1000, 50e3, 50e6))
    ones = np.ones(FREQ.size)
    write_pair(tmp_path / "loop_stage1_i.txt", ones, ones, FREQ * 1.1)
    with pytest.raises(ValueError):
        stability.read_loop(tmp_path, "stage1")


def test_main_fails_on_missing_loop(tmp_path):
    write_loop(tmp_path, "stage1", two_pole(1000, 50e3, 50e6))
    with pytest.raises(FileNotFoundError):
        stability.main(tmp_path)


# DOUBLE INJECTION

def test_double_injection_of_a_loaded_cut():
    # Driving side: transconductance G into Zo; driven side: Zi. T = G * (Zo || Zi) for any Zo and Zi.
    s = 2j * np.pi * FREQ
    transconductance = 1e-3 / (1 + s / (2 * np.pi * 1e5))
    zo = 1 / (1 / 20e3 + s * 0.5e-12)
    zi = 5e3 + 1 / (s * 1e-12)
    expected = transconductance * zo * zi / (zo + zi)
    voltage_ratio = transconductance * zo + zo / zi
    current_ratio = transconductance * zi + zi / zo
    measured = stability.double_injection(-voltage_ratio, np.ones_like(s), current_ratio, np.ones_like(s))
    assert np.allclose(measured, expected, rtol=1e-9)
    # Either ratio alone is off by the loading
    assert stability.phase_margin(FREQ, voltage_ratio) - stability.phase_margin(FREQ, expected) > 2


def test_double_injection_refuses_mismatched_or_zero_vectors():
    ones = np.ones(4)
    with pytest.raises(ValueError):
        stability.double_injection(ones, ones, ones, np.ones(5))
    with pytest.raises(ValueError):
        stability.double_injection(ones, np.zeros(4), ones, ones)


def test_double_injection_in_ngspice_on_a_known_loop(tmp_path):
    # The deck cuts a two-pole loop between a 100 kOhm, 20 fF output and a 10 kOhm plus 100 kOhm || 0.1 pF
    # input, as the benches cut the MDACs.
    deck = Path(__file__).parent / "cases" / "loop_known.sp"
    shutil.copy(deck, tmp_path)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    freq, measured = stability.read_loop(tmp_path, "known")

    s = 2j * np.pi * freq
    z1 = 1 / (1 / 1e6 + s * 1e-12)
    zx = 1 / (1 / 100e3 + s * 20e-15)
    zin = 1 / (1 / 100e3 + s * 0.1e-12)
    fed_back = zx * (10e3 + zin) / (zx + 10e3 + zin)
    expected = 1e-3 * z1 * 5e-6 * fed_back * zin / (10e3 + zin)

    margin = stability.phase_margin(freq, expected)
    assert 40 < margin < 46
    assert stability.phase_margin(freq, measured) == pytest.approx(margin, abs=0.3)
    assert stability.crossover(freq, measured) == pytest.approx(stability.crossover(freq, expected), rel=0.01)


# WORST-OF SELECTION

def write_all(folder, cm_out1_pole2, cm_first2_pole2):
    write_loop(folder, "stage1", two_pole(1000, 50e3, 100e6))
    write_loop(folder, "stage2", two_pole(1000, 50e3, 100e6))
    write_loop(folder, "cm_out1", two_pole(100, 500e3, cm_out1_pole2))
    write_loop(folder, "cm_first1", two_pole(100, 500e3, 1e9))
    write_loop(folder, "cm_out2", two_pole(100, 500e3, 1e9))
    write_loop(folder, "cm_first2", two_pole(100, 500e3, cm_first2_pole2))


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
