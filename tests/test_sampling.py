import numpy as np
import pytest

from sacora.sampling import LEVELS_V, WaveError, delays, main, spread

SLOPE = 10e6         # V/s
LEAD_S = 5e-9
TOP_S = LEAD_S + 50e-9


def source(time):
    """Falls from 0.40 V to the bottom of the range, rises to the top and falls again."""
    lead = 0.35 + SLOPE * (LEAD_S - time)
    rise = 0.35 + SLOPE * (time - LEAD_S)
    fall = 0.85 - SLOPE * (time - TOP_S)
    return np.where(time < LEAD_S, lead, np.where(time < TOP_S, rise, fall))


def write_bench(folder, rise_s=0.12e-9, fall_s=0.20e-9, drift=0.0, swap=False, drop=None, top=None):
    """Source triangle and a plate that lags it by a fixed delay on each slope, plus drift times the time."""
    time = np.arange(0, 106e-9, 0.05e-9)
    lag = np.where(time < TOP_S + rise_s, rise_s, fall_s) + drift * time
    plate = source(time - lag)
    src = source(time)
    if top is not None:
        src, plate = np.minimum(src, top), np.minimum(plate, top)
    if swap:
        src, plate = plate, src
    columns = {"time": time, "v(VINP_S)": src, "v(xmdac.bsp)": plate}
    if drop:
        del columns[drop]
    names = list(columns)
    with open(folder / "sampling.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    return folder


def test_known_delays_on_each_slope(tmp_path):
    figures = delays(write_bench(tmp_path))
    for index, level in enumerate(LEVELS_V):
        assert figures[f"tau_level_v_{index}"] == level
        assert figures[f"tau_rise_s_{index}"] == pytest.approx(0.12e-9, abs=0.5e-12)
        assert figures[f"tau_fall_s_{index}"] == pytest.approx(0.20e-9, abs=0.5e-12)


def test_delay_that_grows_with_time(tmp_path):
    figures = delays(write_bench(tmp_path, rise_s=0.1e-9, fall_s=0.1e-9, drift=1e-3))
    for index, level in enumerate(LEVELS_V):
        crossing = LEAD_S + (level - 0.35) / SLOPE
        expected = (0.1e-9 + 1e-3 * crossing) / (1 - 1e-3)
        assert figures[f"tau_rise_s_{index}"] == pytest.approx(expected, abs=0.5e-12)
    assert figures["tau_rise_s_4"] > figures["tau_rise_s_0"] + 40e-12


@pytest.mark.parametrize("rise_s, fall_s", [(0.12e-9, 0.20e-9), (0.20e-9, 0.12e-9)])
def test_spread_in_both_orders(tmp_path, rise_s, fall_s):
    figures = spread(delays(write_bench(tmp_path, rise_s=rise_s, fall_s=fall_s)))
    assert figures["tau_min_ns"] == pytest.approx(0.12, abs=1e-3)
    assert figures["tau_max_ns"] == pytest.approx(0.20, abs=1e-3)
    assert figures["tau_spread_ns"] == pytest.approx(0.08, abs=1e-3)


def test_printed_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_bench(tmp_path)))
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tau_fall_s_2"]) == pytest.approx(0.20e-9, abs=0.5e-12)
    assert float(printed["tau_spread_ns"]) == pytest.approx(0.08, abs=1e-3)
    assert "tau_level_v_0" not in printed


def test_swapped_columns_fail(tmp_path):
    with pytest.raises(WaveError):
        delays(write_bench(tmp_path, swap=True))


def test_level_not_reached_fails(tmp_path):
    with pytest.raises(WaveError):
        delays(write_bench(tmp_path, top=0.80))


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveError):
        delays(write_bench(tmp_path, drop="v(xmdac.bsp)"))


def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(WaveError):
        delays(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "sampling.txt").write_text("time v(vinp_s) v(xmdac.bsp)\n0 0.35 0.35\n1e-9 0.36 x\n")
    with pytest.raises(WaveError):
        delays(tmp_path)
