import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sacora.measure import cal_error_lsb

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sacora_cal.sv", ROOT / "tests" / "logic" / "sacora_cal_tb.sv"]

STARTUP = 20
SKIP = 3
RAMP_POINTS = 128


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic cannot be simulated")
    return path


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    build = tmp_path_factory.mktemp("logic")
    image = build / "sacora_cal_tb.vvp"
    result = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def _run(image, avg):
    result = subprocess.run([_tool("vvp"), "-n", str(image), f"+avg={avg}"],
                            capture_output=True, text=True, timeout=300, cwd=image.parent)
    if result.returncode != 0:
        pytest.fail(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return parse(result.stdout)


def parse(text):
    record = {"CAL": [], "SAMPLE": [], "HELD": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].endswith(":"):
            continue
        key, values = fields[0], fields[1:]
        if key == "TIMEOUT":
            pytest.fail("calibration never set ready")
        if key == "END":
            record["END"] = True
        elif key in ("TRUE", "DURING_RESET", "CHECKS"):
            record[key] = [float(value) for value in values]
        elif key in ("CAL", "SAMPLE", "HELD"):
            record[key].append([float(value) for value in values])
        else:
            pytest.fail(f"unexpected testbench line: {line!r}")
    for key in ("TRUE", "DURING_RESET", "CHECKS", "END"):
        if key not in record:
            pytest.fail(f"testbench printed no {key} line")
    return record


@pytest.fixture(scope="module", params=[2, 0, 5])
def run(request, testbench):
    return request.param, _run(testbench, request.param)


# WEIGHTS
def test_weights_match_stand_in(run):
    _, record = run
    true_w1, true_w2, _ = record["TRUE"]
    assert len(record["CAL"]) == 2
    for _, _, w1, w2 in record["CAL"]:
        assert abs(w1 - true_w1) / true_w1 < 1e-3
        assert abs(w2 - true_w2) / true_w2 < 1e-3


def test_stand_in_is_off_nominal(run):
    # Unequal errors in the two stages, so nominal weights would not pass
    _, record = run
    true_w1, true_w2, _ = record["TRUE"]
    assert abs(true_w1 / 3276.8 - 1) > 2e-3
    assert abs(true_w2 / 1638.4 - 1) > 2e-3


def _force_runs(held):
    runs = []
    for force, b, d2 in held:
        if not runs or runs[-1][0] != force:
            runs.append((force, []))
        runs[-1][1].append((int(b), int(d2)))
    return [samples for _, samples in runs]


def test_weights_bit_exact(run):
    # Each force is held for SKIP + N edges. Its first two samples are dropped
    # and the next N summed. Weights are rounded half up to 1/16 code.
    avg, record = run
    count = 2 ** avg
    runs = _force_runs(record["HELD"])
    assert len(runs) == 6
    assert [len(samples) for samples in runs[:5]] == [SKIP + count] * 5
    summed = [samples[2:2 + count] for samples in runs]

    def rounded(difference):
        return (difference + count) // (2 * count)

    w2 = rounded(sum(16 * b for b, _ in summed[0]) - sum(16 * b for b, _ in summed[2]))
    w1 = rounded(sum(16 * b + w2 * d2 for b, d2 in summed[3])
                 - sum(16 * b + w2 * d2 for b, d2 in summed[5]))
    _, _, cal_w1, cal_w2 = record["CAL"][0]
    assert (w1, w2) == (round(cal_w1 * 16), round(cal_w2 * 16))


# SEQUENCE
def test_sequence_length(run):
    avg, record = run
    expected = STARTUP + 6 * (SKIP + 2 ** avg)
    for to_ready, to_hold, _, _ in record["CAL"]:
        assert to_hold == STARTUP
        assert to_ready == expected


def test_reset_restarts_calibration(run):
    _, record = run
    ready, calhold, f1en, f2en = record["DURING_RESET"]
    assert (ready, calhold, f1en, f2en) == (0, 0, 0, 0)
    first, second = record["CAL"]
    assert second[:2] == first[:2]


def test_no_unknown_and_exact_correction(run):
    _, record = run
    unknown, mismatch = record["CHECKS"]
    assert unknown == 0
    assert mismatch == 0


# RAMP
def test_ramp_is_linear(run):
    _, record = run
    samples = np.array(record["SAMPLE"])
    assert samples.shape == (RAMP_POINTS, 5)
    vin, y = samples[:, 0], samples[:, 1]
    assert np.all(np.diff(vin) > 0)
    assert cal_error_lsb(vin, y) < 1.0


def test_ramp_fails_with_nominal_weights(run):
    _, record = run
    samples = np.array(record["SAMPLE"])
    vin, b, d1, d2 = samples[:, 0], samples[:, 2], samples[:, 3], samples[:, 4]
    assert set(np.unique(d1)) == {-1, 0, 1}
    assert set(np.unique(d2)) == {-1, 0, 1}
    nominal = 3276.8 * d1 + 1638.4 * d2 + b
    assert cal_error_lsb(vin, nominal) > 1.0


# HARNESS
def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception):
        _tool("iverilog")


def test_missing_result_fails():
    with pytest.raises(pytest.fail.Exception):
        parse("")
    with pytest.raises(pytest.fail.Exception):
        parse("TRUE 1 2 3\nCAL 74 32 1 2\n")
