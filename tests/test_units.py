import pytest

from sacora.units import spice_value


@pytest.mark.parametrize("text, value", [("2.5e-15", 2.5e-15), ("1.7p", 1.7e-12), ("9.08u", 9.08e-6),
                                         ("4F", 4e-15), ("-3", -3.0), (".5n", 0.5e-9)])
def test_known_values(text, value):
    assert spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "3q", "2.5x-15", "1.2.3u", "4fF"])
def test_garbled_fails(text):
    with pytest.raises(ValueError):
        spice_value(text)
