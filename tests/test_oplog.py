import pytest

from sacora.oplog import OperatingPointError, check

CONVERGED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Supplies reduced to   0.0000% Supplies reduced to  50.0000% 
Note: Source stepping completed
 Reference value :  1.00000e-09
"""

FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_converged_operating_point_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CONVERGED)
    check(log)


def test_transient_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(FALLBACK)
    with pytest.raises(OperatingPointError, match="transient"):
        check(log)


@pytest.mark.parametrize("text", [None, "", "\n  \n"])
def test_missing_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(OperatingPointError):
        check(log)
