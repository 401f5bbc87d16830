import shutil
import subprocess

import pytest

from sacora import logic

BENCH_LOG = """true_w1 3297.9831 true_w2 1626.9309
check power_up_cleared pass ready 0
check avg0_w1 FAIL w1 6592.0000 true 3297.9831 error 99.8795 %
check ramp_avg2_0 pass vin -0.496094 y 1.0 error 0.01 lsb
checks = 3
failures = 1
benches/sacora_logic_tb.sv:343: $finish called at 20577901000 (1ps)
"""

RESET_LOG = """unknown held t=20.0 bit 3
unknown after t=950.0 bit 70
held_samples = 21
samples = 161
bits = 11592
unknown_bits = 2
"""


# LOGIC BENCH LOG
def test_checks_counted():
    checks, failed = logic.read_checks(BENCH_LOG)
    assert checks == 3
    assert list(failed) == ["avg0_w1"]
    assert "99.8795" in failed["avg0_w1"]


def test_all_passing():
    text = BENCH_LOG.replace("FAIL", "pass").replace("failures = 1", "failures = 0")
    assert logic.read_checks(text) == (3, {})


@pytest.mark.parametrize("old, new", [
    ("checks = 3", "checks = 4"),
    ("failures = 1", "failures = 0"),
    ("failures = 1\n", ""),
    ("checks = 3\n", ""),
    ("check avg0_w1 FAIL", "check avg0_w1 maybe"),
    ("check ramp_avg2_0 pass", "check avg0_w1 pass"),
    ("checks = 3", "checks = three"),
])
def test_bad_bench_log_fails(old, new):
    with pytest.raises(logic.LogicError):
        logic.read_checks(BENCH_LOG.replace(old, new))


def test_empty_bench_log_fails():
    with pytest.raises(logic.LogicError):
        logic.read_checks("checks = 0\nfailures = 0\n")


# RESET LOG
def test_unknown_bits_by_phase():
    totals, listed = logic.read_reset(RESET_LOG)
    assert totals["unknown_bits"] == 2
    assert listed == {"held": 1, "after": 1}


@pytest.mark.parametrize("old, new", [
    ("unknown_bits = 2", "unknown_bits = 1"),
    ("unknown_bits = 2\n", ""),
    ("held_samples = 21", "held_samples = 0"),
    ("held_samples = 21", "held_samples = 161"),
    ("bits = 11592", "bits = 11593"),
    ("unknown after t=950.0 bit 70", "unknown later t=950.0 bit 70"),
])
def test_bad_reset_log_fails(old, new):
    with pytest.raises(logic.LogicError):
        logic.read_reset(RESET_LOG.replace(old, new))


# SIMULATIONS
def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="does not exist"):
        logic.simulate([tmp_path / "missing.sv"], tmp_path)


def test_reset_clean(tmp_path):
    totals, listed = logic.run_reset(tmp_path)
    assert totals["unknown_bits"] == 0
    assert totals["samples"] > totals["held_samples"] > 0


def test_reset_finds_unreset_weight(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(logic.ROOT / "rtl", copy / "rtl")
    patch = logic.ROOT / "tests" / "cases" / "cal_w1_unreset.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    totals, listed = logic.run_reset(tmp_path / "run", logic=copy / "rtl" / "sacora_cal.sv")
    # w1 is unknown in reset, and y and dout with it, until the first calibration ends
    assert listed["held"] >= 17 * totals["held_samples"]
    assert listed["after"] > 0


def test_usage():
    assert logic.main(["flow"]) == 2
