import pytest

from sacora.merge import MergeError, merge

EXTRACTED = """* sacora_mdac1, extracted by Magic
.subckt cell A B G VSS
X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.3u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.3u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.3u pre_layout=0
X4 A B cap_cmim l=9.08u w=9.08u
Cw0 A B 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "sg13_" in line]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_either_way_round_join():
    text, before, after = merge(EXTRACTED)
    assert (before, after) == (3, 2)
    joined = [params(words) for words in devices(text) if params(words)["ng"] == "2"]
    assert len(joined) == 1
    values = {key: float(value) for key, value in joined[0].items() if key != "pre_layout"}
    assert values["w"] == pytest.approx(10e-6)
    # drain A, source B: X2 is turned round, so its as (1p) joins the drain side
    assert values["ad"] == pytest.approx(2e-12)
    assert values["as"] == pytest.approx(5e-12)
    assert values["pd"] == pytest.approx(8e-6)
    assert values["ps"] == pytest.approx(14e-6)


def test_other_finger_width_stays_apart():
    text, _, _ = merge(EXTRACTED)
    widths = sorted(float(params(words)["w"]) for words in devices(text))
    assert widths == pytest.approx([2e-6, 10e-6])


def test_order_does_not_matter():
    lines = EXTRACTED.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    first, _, _ = merge(EXTRACTED)
    second, _, _ = merge(swapped)
    assert sorted(" ".join(words[1:]) for words in devices(first)) == \
        sorted(" ".join(words[1:]) for words in devices(second))


def test_other_lines_pass_unchanged():
    text, _, _ = merge(EXTRACTED)
    assert "X4 A B cap_cmim l=9.08u w=9.08u" in text
    assert "Cw0 A B 1.5e-15" in text


def test_garbled_value_fails():
    with pytest.raises(MergeError):
        merge(EXTRACTED.replace("ad=3p", "ad=3q"))


def test_missing_width_fails():
    with pytest.raises(MergeError):
        merge(EXTRACTED.replace(" w=5u l=0.3u pre_layout=0\nX2", " l=0.3u pre_layout=0\nX2"))
