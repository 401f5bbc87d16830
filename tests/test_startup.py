import numpy as np
import pytest

from sacora.startup import settle_time, stage_settle_ns
from sacora.waves import WaveError


def test_settle_time_is_after_the_last_excursion():
    instants = np.array([100, 200, 300, 400, 500.0])
    values = np.array([0.3, 0.62, 0.595, 0.6, 0.601])
    assert settle_time(instants, values) == 300


def test_settle_time_counts_a_late_excursion():
    instants = np.array([100, 200, 300, 400, 500.0])
    assert settle_time(instants, [0.6, 0.6, 0.6, 0.58, 0.6]) == 500
    assert settle_time(instants, [0.6, 0.58, 0.6, 0.6, 0.6]) == 300


def test_settle_time_refuses_an_unsettled_record():
    with pytest.raises(WaveError):
        settle_time([1, 2, 3], [0.6, 0.6, 0.7])
    with pytest.raises(WaveError):
        settle_time([], [])


def stages(period=100e-9, cycles=40, settle1=1.2e-6, settle2=0.8e-6):
    time = np.linspace(0, cycles * period, cycles * 200 + 1)
    phase2 = ((time % period) >= 0.5 * period).astype(float)
    phase1 = 1 - phase2
    common1 = np.where(time < settle1, 0.3, 0.6)
    common2 = np.where(time < settle2, 0.4, 0.6)
    return {"time": time, "v(xfe.res1p)": common1 + 0.1, "v(xfe.res1n)": common1 - 0.1,
            "v(resp)": common2 + 0.2, "v(resn)": common2 - 0.2, "v(xfe.p1)": phase1, "v(xfe.p2)": phase2}


@pytest.mark.parametrize("first, second", [(1.2e-6, 0.8e-6), (0.8e-6, 1.2e-6)])
def test_each_stage_is_sampled_at_its_own_phase(first, second):
    settled = stage_settle_ns(stages(settle1=first, settle2=second))
    # Stage 1 is read 1 ns before phase 2 falls (whole periods), stage 2 1 ns before phase 1 falls (half periods).
    assert settled["stage1"] == pytest.approx(first * 1e9 + 100 - 1, abs=0.3)
    assert settled["stage2"] == pytest.approx(second * 1e9 + 50 - 1, abs=0.3)


def test_the_kick_on_the_edge_is_not_read():
    waves = stages(settle1=0.5e-6, settle2=0.5e-6)
    time = waves["time"]
    near_edge = (time % 50e-9 < 0.6e-9) | (time % 50e-9 > 49.6e-9)
    for name in ("v(xfe.res1p)", "v(xfe.res1n)", "v(resp)", "v(resn)"):
        waves[name] = waves[name] + np.where(near_edge, 0.05, 0.0)
    settled = stage_settle_ns(waves)
    assert settled["stage1"] == pytest.approx(600 - 1, abs=0.3)
    assert settled["stage2"] == pytest.approx(550 - 1, abs=0.3)


def test_missing_vector_fails():
    waves = stages()
    del waves["v(resp)"]
    with pytest.raises(WaveError):
        stage_settle_ns(waves)
