import pytest

from sacora.noise import NoiseError, amplify_noise, input_referred, main


def write(folder, text):
    (folder / "noise.txt").write_text(text)
    return folder


def test_known_figures(tmp_path):
    figures = amplify_noise(write(tmp_path, "s1_noise_v2 = 1.04e-07\ns2_noise_v2 = 2.6E-07\n"))
    assert figures == {"s1_noise_v2": pytest.approx(1.04e-7), "s2_noise_v2": pytest.approx(2.6e-7)}


def test_input_referred_divides_by_gain_squared():
    assert input_referred(1.04e-7) == pytest.approx(2.6e-8)


def test_stages_keep_their_own_figures(tmp_path):
    figures = amplify_noise(write(tmp_path, "s2_noise_v2 = 3e-07\ns1_noise_v2 = 1e-07\n"))
    assert figures["s1_noise_v2"] == pytest.approx(1e-7)
    assert figures["s2_noise_v2"] == pytest.approx(3e-7)


def test_printed_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, "s1_noise_v2 = 1.2e-07\ns2_noise_v2 = 4e-07\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["s1_noise_input_v2"]) == pytest.approx(3e-8)
    assert float(printed["s2_noise_input_v2"]) == pytest.approx(1e-7)


def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(NoiseError):
        amplify_noise(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1


@pytest.mark.parametrize("text", [
    "",
    "s1_noise_v2 = 1e-07\n",
    "s1_noise_v2 = 1e-07\ns2_noise_v2 = $&s2_noise_v2\n",
    "s1_noise_v2 = 1e-07\ns2_noise_v2 = nan\n",
    "s1_noise_v2 = 1e-07\ns2_noise_v2 = 0\n",
    "s1_noise_v2 = 1e-07\ns2_noise_v2 = -1e-07\n",
    "s1_noise_v2 = 1e-07\ns1_noise_v2 = 1e-07\ns2_noise_v2 = 1e-07\n",
    "s1_noise_v2 = 1e-07\ns3_noise_v2 = 1e-07\ns2_noise_v2 = 1e-07\n",
    "s1_noise_v2 1e-07\ns2_noise_v2 = 1e-07\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(NoiseError):
        amplify_noise(write(tmp_path, text))
