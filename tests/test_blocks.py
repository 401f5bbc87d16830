import pytest

from sacora.blocks import BlockError, deck_text, printed_figures, run_deck

DIVIDER = """* divider
.include parts.sp
.param vdd=1.2
vin IN 0 {vdd}
xdiv IN OUT divider
.control
op
let half = v(OUT)
print half
echo "ratio = $&half"
.endc
.end
"""

PARTS = """.subckt divider IN OUT
r1 IN OUT 1k
r2 OUT 0 3k
.ends divider
"""


@pytest.fixture
def bench(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "divider.sp").write_text(DIVIDER)
    (folder / "parts.sp").write_text(PARTS)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.14\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return folder / "divider.sp", header, netlist


def test_deck_text_orders_header_and_corner_supply(bench):
    deck, header, netlist = bench
    lines = deck_text(deck, header, netlist, 1.26).splitlines()
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert lines[3].endswith("sg13g2_stdcell.spice")
    assert f".include {deck.parent / 'parts.sp'}" in lines
    assert lines[-2:] == [".param vdd=1.26", ".end"]
    assert lines.count(".end") == 1


def test_deck_text_missing_deck(bench, tmp_path):
    _, header, netlist = bench
    with pytest.raises(BlockError):
        deck_text(tmp_path / "none.sp", header, netlist, 1.2)


def test_printed_figures():
    text = "half = 9.000000e-01\nratio = 0.75\nNote: x = y\n  gain_db = -3.5e+01\nratio = 0.5\n"
    assert printed_figures(text) == {"half": 0.9, "ratio": 0.5, "gain_db": -35.0}
    assert printed_figures("nothing here\n") == {}


def test_run_deck_uses_the_corner_supply(bench, tmp_path):
    deck, header, netlist = bench
    figures, seconds = run_deck(deck, tmp_path / "run", header, netlist, 1.0)
    assert figures["ratio"] == pytest.approx(0.75, rel=1e-6)
    assert seconds >= 0.0


def test_run_deck_fails_on_a_broken_deck(bench, tmp_path):
    deck, header, netlist = bench
    deck.write_text(DIVIDER.replace("xdiv IN OUT divider", "xdiv IN OUT nosuchcell"))
    with pytest.raises(BlockError):
        run_deck(deck, tmp_path / "run", header, netlist, 1.0)
