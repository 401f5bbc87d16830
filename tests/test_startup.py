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


def stages(period=100e-9, cycles=40, settle1=1.2e-6, settle2=0.8e-6, ramp=0.0):
    time = np.linspace(0, cycles * period, cycles * 200 + 1)
    supply = np.clip(time / ramp, 0.0, 1.0) if ramp else np.ones_like(time)
    # P2E falls at whole periods and BCLK at half periods
    p2e = ((time % period) >= 0.5 * period).astype(float) * supply
    bclk = ((time % period) < 0.5 * period).astype(float) * supply
    common1 = np.where(time < settle1, 0.3, 0.6)
    common2 = np.where(time < settle2, 0.4, 0.6)
    return {"time": time, "v(xfe.res1p)": common1 + 0.1, "v(xfe.res1n)": common1 - 0.1,
            "v(resp)": common2 + 0.2, "v(resn)": common2 - 0.2, "v(xfe.p2e)": p2e, "v(bclk)": bclk}


@pytest.mark.parametrize("first, second", [(1.2e-6, 0.8e-6), (0.8e-6, 1.2e-6)])
def test_each_stage_is_read_where_it_is_held(first, second):
    settled = stage_settle_ns(stages(settle1=first, settle2=second))
    # Stage 1 is read as P2E starts to fall (whole periods), stage 2 as BCLK does (half periods).
    assert settled["stage1"] == pytest.approx(first * 1e9 + 100, abs=0.6)
    assert settled["stage2"] == pytest.approx(second * 1e9 + 50, abs=0.6)


def test_the_kick_after_the_edge_is_not_read():
    waves = stages(settle1=0.5e-6, settle2=0.5e-6)
    time = waves["time"]
    after_edge = (time % 50e-9) < 1.5e-9
    for name in ("v(xfe.res1p)", "v(xfe.res1n)", "v(resp)", "v(resn)"):
        waves[name] = waves[name] + np.where(after_edge, -0.05, 0.0)
    settled = stage_settle_ns(waves)
    assert settled["stage1"] == pytest.approx(600, abs=0.6)
    assert settled["stage2"] == pytest.approx(550, abs=0.6)


def test_edges_on_the_supply_ramp_are_skipped():
    settled = stage_settle_ns(stages(settle1=0.3e-6, settle2=0.3e-6, ramp=1e-6))
    # the first edges at full swing come after the 1 us ramp
    assert settled["stage1"] == pytest.approx(1100, abs=0.6)
    assert settled["stage2"] == pytest.approx(1050, abs=0.6)


def test_missing_vector_fails():
    for name in ("v(resp)", "v(bclk)"):
        waves = stages()
        del waves[name]
        with pytest.raises(WaveError):
            stage_settle_ns(waves)


def test_dead_clock_fails():
    waves = stages()
    waves["v(bclk)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        stage_settle_ns(waves)
