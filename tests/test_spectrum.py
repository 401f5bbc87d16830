import math

import numpy as np
import pytest

from sacora.measure import MeasureError
from sacora.spectrum import enob, harmonic_bins, sfdr_db, sndr_db, snr_db

POINTS = 4096
BIN = 2039
AMPLITUDE = 400.0


def _record(noise=0.0, third=0.0, spur=0.0, spur_bin=100, cycles=BIN, seed=5):
    k = np.arange(POINTS)
    phase = 2 * np.pi * cycles * k / POINTS + 0.3
    record = 512.0 + AMPLITUDE * np.sin(phase) + third * np.sin(3 * phase + 1.1)
    record += spur * np.sin(2 * np.pi * spur_bin * k / POINTS)
    return record + noise * np.random.default_rng(seed).standard_normal(POINTS)


def _db(signal, other):
    return 20 * math.log10(signal / other)


# HARMONICS
def test_harmonic_bins_fold_near_nyquist():
    assert harmonic_bins(BIN, POINTS) == [18, 36, 54, 72, 1967, 1985, 2003, 2021]


def test_harmonic_bins_leave_out_dc_and_signal():
    # 3 x 1024 folds onto 1024 and 2 x 2048 onto DC
    assert 1024 not in harmonic_bins(1024, POINTS)
    assert 0 not in harmonic_bins(1024, POINTS)


# KNOWN ANSWERS
@pytest.mark.parametrize("noise", [0.4, 4.0])
def test_snr_of_known_white_noise(noise):
    expected = _db(AMPLITUDE / math.sqrt(2), noise)
    record = _record(noise=noise)
    assert snr_db(record, BIN) == pytest.approx(expected, abs=0.3)
    assert sndr_db(record, BIN) == pytest.approx(expected, abs=0.3)


def test_snr_leaves_harmonic_out_and_sndr_keeps_it():
    third = AMPLITUDE * 10 ** (-50 / 20)
    noise = AMPLITUDE / math.sqrt(2) * 10 ** (-70 / 20)
    record = _record(noise=noise, third=third)
    assert snr_db(record, BIN) == pytest.approx(70.0, abs=0.3)
    assert sndr_db(record, BIN) == pytest.approx(-10 * math.log10(1e-5 + 1e-7), abs=0.1)


def test_sfdr_of_known_third_harmonic():
    record = _record(noise=0.01, third=AMPLITUDE * 10 ** (-60 / 20))
    assert sfdr_db(record, BIN) == pytest.approx(60.0, abs=0.05)


def test_enob_follows_sndr():
    record = _record(noise=2.0)
    assert enob(record, BIN) == pytest.approx((sndr_db(record, BIN) - 1.76) / 6.02, rel=1e-12)
    assert enob(record, BIN) == pytest.approx((_db(AMPLITUDE / math.sqrt(2), 2.0) - 1.76) / 6.02, abs=0.05)


def test_ten_bit_quantizer_is_near_ideal():
    k = np.arange(POINTS)
    codes = np.floor(512.0 + 512.0 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * BIN * k / POINTS + 0.3) + 0.5)
    ideal = 6.02 * 10 + 1.76 - 0.5
    assert sndr_db(codes, BIN) == pytest.approx(ideal, abs=0.3)


# NOISE AGAINST HARMONIC
# Equal powers of noise and third harmonic, swapped between two records. SNDR
# stays, SNR moves with the noise and SFDR with the harmonic.
def test_swapping_noise_for_harmonic():
    level = AMPLITUDE * 10 ** (-55 / 20)
    noisy = _record(noise=level / math.sqrt(2), third=level / 100)
    distorted = _record(noise=level / math.sqrt(2) / 100, third=level)
    assert sndr_db(noisy, BIN) == pytest.approx(55.0, abs=0.3)
    assert sndr_db(distorted, BIN) == pytest.approx(55.0, abs=0.3)
    assert snr_db(noisy, BIN) == pytest.approx(55.0, abs=0.3)
    assert snr_db(distorted, BIN) == pytest.approx(95.0, abs=0.5)
    assert sfdr_db(distorted, BIN) == pytest.approx(55.0, abs=0.1)
    assert sfdr_db(noisy, BIN) > 70.0


@pytest.mark.parametrize("third_db, spur_db", [(-60, -70), (-70, -60)])
def test_sfdr_takes_the_larger_spur(third_db, spur_db):
    record = _record(noise=0.01, third=AMPLITUDE * 10 ** (third_db / 20), spur=AMPLITUDE * 10 ** (spur_db / 20))
    assert sfdr_db(record, BIN) == pytest.approx(60.0, abs=0.05)


# REJECTED RECORDS
def test_dc_is_left_out():
    record = _record(noise=1.0)
    assert sndr_db(record + 300.0, BIN) == pytest.approx(sndr_db(record, BIN), abs=1e-9)


@pytest.mark.parametrize("cycles", [BIN + 0.25, BIN + 1e-3])
def test_non_coherent_record_fails(cycles):
    with pytest.raises(MeasureError, match="not coherent"):
        sndr_db(_record(noise=0.1, cycles=cycles), BIN)


def test_wrong_signal_bin_fails():
    with pytest.raises(MeasureError, match="not the largest"):
        snr_db(_record(noise=0.1), BIN - 40)


@pytest.mark.parametrize("record, signal_bin", [
    (np.zeros(32), 5),
    ([], 5),
    (np.array(["1"] * 100 + ["x"] * 100), 7),
    (np.full(256, np.nan), 7),
    (np.ones((64, 64)), 7),
    (None, 7),
    (np.arange(256.0), 0),
    (np.arange(256.0), 127),
    (np.arange(256.0), 7.0),
    (np.arange(256.0), True),
])
def test_garbled_input_fails(record, signal_bin):
    for measure in (sndr_db, snr_db, sfdr_db, enob):
        with pytest.raises(MeasureError):
            measure(record, signal_bin)


def test_one_bad_point_fails():
    record = _record(noise=1.0)
    record[100] = np.inf
    with pytest.raises(MeasureError, match="NaN or infinite"):
        sndr_db(record, BIN)
