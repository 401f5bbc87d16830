import numpy as np
import pytest

from sacora import transfer
from sacora.transfer import POINTS, TransferError, fit_stage, main, read_points, thermometer
from sacora.waves import WaveError

SUPPLY = 1.2
NS = 1e-9
STAGE1 = (1.9962, 0.49907, -1.6e-6)
STAGE2 = (1.9950, 0.49897, 4.0e-4)


def _pwl(changes, first, edge=0.2):
    """Breakpoints of a wave that holds first and moves to each new level over edge ns."""
    times, values = [0.0], [first]
    for at, level in changes:
        times += [at, at + edge]
        values += [values[-1], level]
    return np.array(times) * NS, np.array(values)


def _bits(decisions, shift):
    high = [(100 * k + shift, SUPPLY * (d > 0)) for k, d in enumerate(decisions) if k]
    low = [(100 * k + shift, SUPPLY * (d >= 0)) for k, d in enumerate(decisions) if k]
    return _pwl(high, SUPPLY * (decisions[0] > 0)), _pwl(low, SUPPLY * (decisions[0] >= 0))


def _residue(levels, start):
    """Zero while reset, then the level from 8 ns after start until 50 ns after it."""
    times, values = [0.0], [0.0]
    for k, level in enumerate(levels):
        begin = 100 * k + start
        times += [begin, begin + 8, begin + 50, begin + 52]
        values += [0.0, level, level, 0.0]
    return np.array(times) * NS, np.array(values)


def _waves(levels=None, d1=None, d2=None, stop=100.0 * len(POINTS) + 60.0):
    levels = np.array([point[0] for point in POINTS]) if levels is None else np.asarray(levels)
    d1 = np.array([point[1] for point in POINTS]) if d1 is None else np.asarray(d1)
    d2 = np.array([point[2] for point in POINTS]) if d2 is None else np.asarray(d2)
    gain1, vdac1, offset1 = STAGE1
    gain2, vdac2, offset2 = STAGE2
    res1 = gain1 * levels - vdac1 * d1 + offset1
    res2 = gain2 * res1 - vdac2 * d2 + offset2

    # Stage 1 samples near 100k + 50 ns, stage 2 holds res1 near 100k + 100 ns and the load res2 50 ns on
    falls = [(100 * k + 50, 0.0) for k in range(len(POINTS) + 1)]
    rises = [(100 * k + 2, SUPPLY) for k in range(1, len(POINTS) + 1)]
    p1e = _pwl(sorted(falls + rises), SUPPLY)
    bclk = _pwl(sorted([(at + 0.05, 0.0) for at, _ in falls] + rises), SUPPLY)
    p2e = _pwl(sorted([(100 * k + 52, SUPPLY) for k in range(len(POINTS) + 1)]
                      + [(100 * k + 100, 0.0) for k in range(len(POINTS))]), 0.0)
    diff = _pwl([(100 * k + 1, level) for k, level in enumerate(levels) if k], levels[0], edge=0.5)
    signals = {
        "v(p1e)": p1e, "v(p2e)": p2e, "v(bclk)": bclk,
        "v(res1p)": _residue(res1 / 2, 52), "v(res1n)": _residue(-res1 / 2, 52),
        "v(resp)": _residue(res2 / 2, 102), "v(resn)": _residue(-res2 / 2, 102),
    }
    signals["v(d1_1)"], signals["v(d1_0)"] = _bits(d1, 25)
    signals["v(d2_1)"], signals["v(d2_0)"] = _bits(d2, 75)
    time = np.unique(np.concatenate([times for times, _ in signals.values()] + [diff[0], [stop * NS]]))
    time = time[time <= stop * NS]
    columns = {name: np.interp(time, *signal) for name, signal in signals.items()}
    vdiff = np.interp(time, *diff)
    columns["v(vinp)"] = 0.6 + vdiff / 2
    columns["v(vinn)"] = 0.6 - vdiff / 2
    return time, columns, (levels, d1, res1, d2, res2)


def _write(folder, time, columns, drop=()):
    names = [name for name in transfer.COLUMNS if name not in drop]
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{value:.12e}" for value in [t] + [columns[name][i] for name in names])
             for i, t in enumerate(time)]
    (folder / transfer.WAVES).write_text("\n".join(rows) + "\n")
    return folder


# PAIRING
def test_reads_each_point_where_the_next_stage_holds_it(tmp_path):
    time, columns, expected = _waves()
    found = read_points(_write(tmp_path, time, columns))
    for value, want in zip(found, expected):
        assert np.allclose(value, want, rtol=0, atol=1e-9)


def test_fits_the_known_stages(tmp_path):
    time, columns, _ = _waves()
    vin, d1, res1, d2, res2 = read_points(_write(tmp_path, time, columns))
    assert fit_stage(vin, d1, res1)[:3] == pytest.approx(STAGE1, rel=1e-6, abs=1e-9)
    assert fit_stage(res1, d2, res2)[:3] == pytest.approx(STAGE2, rel=1e-6, abs=1e-9)


def test_prints_every_figure(tmp_path, capsys):
    time, columns, _ = _waves()
    assert main([str(_write(tmp_path, time, columns))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {f"s{stage}_{name}" for stage in (1, 2)
                            for name in ("gain", "vdac_v", "offset_v", "fit_residual_uv")}
    assert float(printed["s1_gain"]) == pytest.approx(STAGE1[0], rel=1e-6)
    assert float(printed["s2_vdac_v"]) == pytest.approx(STAGE2[1], rel=1e-6)
    assert float(printed["s2_offset_v"]) == pytest.approx(STAGE2[2], rel=1e-5)
    assert float(printed["s1_fit_residual_uv"]) < 1e-3


@pytest.mark.parametrize("index, wrong", [(2, 1), (5, 0)])
def test_a_stage_one_decision_other_than_forced_fails(tmp_path, index, wrong):
    d1 = np.array([point[1] for point in POINTS])
    d1[index] = wrong
    time, columns, _ = _waves(d1=d1)
    with pytest.raises(TransferError, match=f"point {index + 1}"):
        read_points(_write(tmp_path, time, columns))


def test_a_stage_two_decision_other_than_forced_fails(tmp_path):
    d2 = np.array([point[2] for point in POINTS])
    d2[0] = 0
    time, columns, _ = _waves(d2=d2)
    with pytest.raises(TransferError, match="point 1"):
        read_points(_write(tmp_path, time, columns))


def test_inputs_in_another_order_fail(tmp_path):
    levels = np.array([point[0] for point in POINTS])
    levels[[1, 5]] = levels[[5, 1]]
    time, columns, _ = _waves(levels=levels)
    with pytest.raises(TransferError, match="point 2"):
        read_points(_write(tmp_path, time, columns))


def test_a_short_run_fails(tmp_path):
    time, columns, _ = _waves(stop=100.0 * len(POINTS) + 30.0)
    with pytest.raises(TransferError, match="BCLK"):
        read_points(_write(tmp_path, time, columns))


def test_a_missing_cycle_fails(tmp_path):
    time, columns, _ = _waves(stop=100.0 * len(POINTS) - 40.0)
    with pytest.raises(TransferError, match=f"P2E falls {len(POINTS) - 1} times"):
        read_points(_write(tmp_path, time, columns))


# DECISIONS
def test_thermometer_codes():
    high = np.array([1.2, 0.0, 0.0])
    low = np.array([1.2, 1.2, 0.0])
    assert thermometer(high, low, 1.2).tolist() == [1.0, 0.0, -1.0]


@pytest.mark.parametrize("high, low", [([1.2], [0.0]), ([0.6], [1.2]), ([0.0], [0.5])])
def test_thermometer_refuses_bad_bits(high, low):
    with pytest.raises(TransferError):
        thermometer(high, low, 1.2)


# FIT RESIDUAL
@pytest.mark.parametrize("bumps", [(1e-3, -3e-4), (-3e-4, 1e-3)])
def test_fit_residual_is_the_largest_distance(bumps):
    v_in = np.array([point[0] for point in POINTS])
    d = np.array([point[1] for point in POINTS], float)
    error = np.zeros(v_in.size)
    error[[1, 5]] = bumps
    v_res = 2.0 * v_in - 0.5 * d + error
    matrix = np.column_stack((v_in, -d, np.ones_like(v_in)))
    left = error - matrix @ np.linalg.lstsq(matrix, error, rcond=None)[0]
    residual = fit_stage(v_in, d, v_res)[3]
    assert residual == pytest.approx(np.max(np.abs(left)), rel=1e-6)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_points(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    time, columns, _ = _waves()
    with pytest.raises(TransferError, match="v\\(d2_0\\)"):
        read_points(_write(tmp_path, time, columns, drop=("v(d2_0)",)))


def test_garbled_file_fails(tmp_path):
    time, columns, _ = _waves()
    path = _write(tmp_path, time, columns) / transfer.WAVES
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        read_points(tmp_path)


def test_folder_from_environment(tmp_path, monkeypatch, capsys):
    time, columns, _ = _waves()
    monkeypatch.setenv("SIGNOFF_DIR", str(_write(tmp_path, time, columns)))
    assert main([]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
