import subprocess
from pathlib import Path

import numpy as np
import pytest

from sacora import records
from sacora.realmodel import ModelError, run_record, run_sine

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
NOISE_DELAY = CASES / "model_noise_delay.params"


def _printed(text):
    return dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)


# RECORD MODE
def test_record_mode_gives_the_sine_mode_codes(image, tmp_path):
    # noise, tracking delay and a sine near Nyquist, where the input's slope matters most
    dense = run_sine(NOISE_DELAY, tmp_path / "sine", avg=6, seed=1, noise=True)
    sparse = run_record(NOISE_DELAY, tmp_path / "record", 4096, 2039, -0.5, avg=6, seed=1, noise=True)
    assert (sparse.w1, sparse.w2) == (dense.w1, dense.w2)
    assert np.array_equal(sparse.codes, dense.codes)
    assert np.unique(dense.codes).size > 500


def test_linearity_of_ideal_model(image, tmp_path, monkeypatch, capsys):
    # An output code spans 12.8 back-end codes, so a fifth of the codes are 12 wide (DNL -1/16) and the
    # rest 13 wide (DNL +1/64).
    monkeypatch.setattr(records, "HISTOGRAM_POINTS", 1 << 17)
    assert records.main(["linearity", str(IDEAL), str(tmp_path), "--noise", "off"]) == 0
    found = _printed(capsys.readouterr().out)
    assert found["points"] == str(1 << 17)
    assert found["missing_codes"] == "0" and found["missing_code_list"] == "none"
    assert float(found["cpu_s"]) > 0.0

    table = np.loadtxt(tmp_path / "linearity.txt")
    assert table.shape == (1022, 4)
    assert np.array_equal(table[:, 0], np.arange(1, 1023))
    dnl = table[:, 2]
    narrow = dnl < -0.03
    assert 195 <= narrow.sum() <= 215
    assert np.median(dnl[narrow]) == pytest.approx(-1 / 16, abs=0.005)
    assert np.median(dnl[~narrow]) == pytest.approx(1 / 64, abs=0.005)
    assert float(found["dnl_min_lsb"]) == pytest.approx(-1 / 16, abs=0.03)
    assert abs(float(found["inl_worst_lsb"])) < 0.15


# BAD INPUT
@pytest.mark.parametrize("arguments, message", [
    ((4096, 2048, -0.5), "prime to"),
    ((4096, 0, -0.5), "prime to"),
    ((4096, 3001, -0.5), "prime to"),
    ((4096.0, 2039, -0.5), "points must be an integer"),
    ((4096, True, -0.5), "signal_bin must be an integer"),
    ((4096, 2039, 1.5), "at most \\+1 dB"),
    ((4096, 2039, float("nan")), "finite"),
    ((4096, 2039, "loud"), "must be a number"),
])
def test_record_rejects_bad_arguments(tmp_path, arguments, message):
    with pytest.raises(ModelError, match=message):
        run_record(IDEAL, tmp_path, *arguments)
    assert not (tmp_path / "record.txt").exists()


@pytest.mark.parametrize("arguments", [
    ["+dbfs=1.5"],
    ["+points=4096", "+bin=2048"],
    ["+bin=x"],
])
def test_bad_record_plusargs_fail(image, tmp_path, arguments):
    result = subprocess.run(["vvp", "-n", str(image), "+mode=record", f"+params={IDEAL}",
                             f"+out={tmp_path / 'out.txt'}", *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert not (tmp_path / "out.txt").exists()


def test_sine_mode_still_stops_above_full_scale(image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(image), "+mode=sine", f"+params={IDEAL}", "+dbfs=0.3",
                             f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "above full scale" in result.stdout + result.stderr


@pytest.mark.parametrize("record", ["linearity", "spectrum"])
def test_missing_or_garbled_params_fail(image, tmp_path, capsys, record):
    assert records.main([record, str(tmp_path / "absent.params"), str(tmp_path / "a")]) == 1
    assert "cannot open parameter file" in capsys.readouterr().err

    garbled = tmp_path / "garbled.params"
    garbled.write_text(IDEAL.read_text().replace("s1_gain = 2", "s1_gain = two"))
    assert records.main([record, str(garbled), str(tmp_path / "b")]) == 1
    assert "is not a number" in capsys.readouterr().err
