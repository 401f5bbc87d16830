import numpy as np
import pytest

from sacora import measure, plots

LSB = 1.0 / 1024
# Orthogonal to a constant and to a ramp over whole periods, so the fitted line is the true one
PATTERN = np.array([1.0, -1.0, -1.0, 1.0])


def ramp_with_error(slope, error_lsb, points=128):
    vin = measure.ramp_points(points)
    bow = np.tile(PATTERN, points // 4) * error_lsb * LSB * abs(slope)
    return vin, slope * vin + 7.0 + bow


def write_sine(path, codes, w1=3276.8, w2=1638.4):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"w1 {w1:.4f}", f"w2 {w2:.4f}"] + [str(int(code)) for code in codes]
    path.write_text("\n".join(lines) + "\n")


def sine_codes(amplitude, points=4096, signal_bin=2039):
    phase = 2 * np.pi * signal_bin * np.arange(points) / points
    return np.clip(np.round(511.5 + amplitude * np.sin(phase)), 0, 1023).astype(int)


def write_loop(folder, name, loop_gain, freq):
    # Equal resistances on both sides of the cut: both injection ratios are 2T + 1
    ratio = 2 * np.asarray(loop_gain) + 1
    for suffix, drive in (("v", -ratio), ("i", ratio)):
        with open(folder / f"loop_{name}_{suffix}.txt", "w") as handle:
            for f, a in zip(freq, drive):
                handle.write(f" {f:.10e}  {a.real:.10e} {a.imag:.10e}  1.0 0.0 \n")


# BEST-FIT ERROR
def test_line_error_known_bow():
    vin, y = ramp_with_error(3000.0, 0.25)
    error = measure.line_error_lsb(vin, y)
    assert np.max(np.abs(error)) == pytest.approx(0.25, rel=1e-6)
    assert error[0] == pytest.approx(0.25, rel=1e-6)
    assert error[1] == pytest.approx(-0.25, rel=1e-6)
    assert np.max(np.abs(error)) == pytest.approx(measure.cal_error_lsb(vin, y), rel=1e-9)


def test_line_error_scales_and_flips_with_slope():
    vin, y = ramp_with_error(3000.0, 0.5)
    assert np.max(np.abs(measure.line_error_lsb(vin, y))) == pytest.approx(0.5, rel=1e-6)
    vin, y = ramp_with_error(-3000.0, 0.25)
    error = measure.line_error_lsb(vin, y)
    assert error[0] == pytest.approx(-0.25, rel=1e-6)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_line_error_garbled_fails(bad):
    vin, y = ramp_with_error(3000.0, 0.25)
    y[5] = bad
    with pytest.raises(measure.MeasureError):
        measure.line_error_lsb(vin, y)


def test_line_error_flat_or_short_fails():
    vin = measure.ramp_points(16)
    with pytest.raises(measure.MeasureError):
        measure.line_error_lsb(vin, np.ones_like(vin))
    with pytest.raises(measure.MeasureError):
        measure.line_error_lsb(vin[:2], vin[:2])
    with pytest.raises(measure.MeasureError):
        measure.line_error_lsb(vin, vin[:-1])


# RUN FOLDERS
def test_corner_folders_order(tmp_path):
    bench = tmp_path / "signoff" / "sacora" / "spec" / "convert"
    for name in ("ff_hot", "extra", "tt", "ss_cold"):
        (bench / name).mkdir(parents=True)
    assert list(plots.corner_folders(tmp_path, "convert")) == ["tt", "ss_cold", "ff_hot", "extra"]


def test_corner_folders_missing_or_empty_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no run folder of bench convert"):
        plots.corner_folders(tmp_path, "convert")
    (tmp_path / "signoff" / "sacora" / "spec" / "model").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no corner"):
        plots.corner_folders(tmp_path, "model")


def test_missing_ramp_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="convert.txt"):
        plots.read_ramp(tmp_path)


# SPECTRUM
def test_spectrum_level_of_half_scale_sine():
    codes = sine_codes(256.0)
    power = plots.power_spectrum_dbfs(codes)
    assert np.argmax(power) + 1 == 2039
    assert power[2038] == pytest.approx(-6.02, abs=0.05)


def test_sine_sndr_is_quantization_limited(tmp_path):
    write_sine(tmp_path / "sine" / "record.txt", sine_codes(511.0))
    codes, sndr = plots.read_sine(tmp_path)
    assert codes.size == 4096
    assert 61.0 < sndr < 62.5
    write_sine(tmp_path / "sine" / "record.txt", sine_codes(255.5))
    _, half = plots.read_sine(tmp_path)
    assert sndr - half == pytest.approx(6.0, abs=0.6)


def test_sine_missing_or_garbled_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="record.txt"):
        plots.read_sine(tmp_path)
    codes = list(sine_codes(511.0))
    codes[100] = 1024
    write_sine(tmp_path / "sine" / "record.txt", codes)
    with pytest.raises(plots.PlotError, match="not a 10-bit code"):
        plots.read_sine(tmp_path)
    write_sine(tmp_path / "sine" / "record.txt", sine_codes(511.0)[:-1])
    with pytest.raises(plots.PlotError, match="lines"):
        plots.read_sine(tmp_path)


# LOOP GAIN
def test_loop_response_of_one_pole(tmp_path):
    freq = np.logspace(3, 9, 601)
    loop_gain = 1000.0 / (1 + 1j * freq / 1e4)
    write_loop(tmp_path, "stage1", loop_gain, freq)
    found_freq, magnitude, phase = plots.loop_response(tmp_path, "stage1")
    assert found_freq == pytest.approx(freq)
    assert magnitude[0] == pytest.approx(60.0 - 10 * np.log10(1.01), abs=0.01)
    assert magnitude[np.argmin(np.abs(freq - 1e7))] == pytest.approx(0.0, abs=0.05)
    assert phase[np.argmin(np.abs(freq - 1e4))] == pytest.approx(-45.0, abs=0.5)
    assert phase[-1] == pytest.approx(-90.0, abs=0.5)


def test_loop_response_sign(tmp_path):
    freq = np.logspace(3, 9, 601)
    write_loop(tmp_path, "stage2", -1000.0 / (1 + 1j * freq / 1e4), freq)
    _, _, phase = plots.loop_response(tmp_path, "stage2")
    # A negative loop gain is 180 degrees away from the same loop with the right sign
    assert phase[0] == pytest.approx(180.0 - np.degrees(np.arctan(0.1)), abs=0.1)


def test_loop_missing_or_garbled_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="loop_stage1_v.txt"):
        plots.loop_response(tmp_path, "stage1")
    freq = np.logspace(3, 9, 11)
    write_loop(tmp_path, "stage1", 1000.0 / (1 + 1j * freq / 1e4), freq)
    path = tmp_path / "loop_stage1_i.txt"
    path.write_text(path.read_text().replace("1.0 0.0", "1.0", 1))
    with pytest.raises(plots.PlotError, match="expected 5 columns"):
        plots.loop_response(tmp_path, "stage1")


# OUTPUT
def test_oversized_picture_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MAX_BYTES", 10)
    vin, y = ramp_with_error(3000.0, 0.25)
    ramp = {"vin": vin, "y": y}
    with pytest.raises(plots.PlotError, match="more than 10"):
        plots.plot_cal_error({"tt": ramp}, tmp_path / "cal_error.png", "a test ramp")


def test_missing_build_exits_non_zero(tmp_path, capsys):
    assert plots.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "no run folder of bench convert" in capsys.readouterr().err
