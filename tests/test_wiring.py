import pytest

from sacora.wiring import WiringError, summing_wiring

NETLIST = """* extracted
.subckt other SUMP SUMN
C1 SUMP 0 1p
.ends
.subckt sacora_mdac1 VDD VSS SUMP SUMN
Cw0 SUMP VSS 2.5e-15
Cw1 SUMN untied_substrate 4f
Cw2 SUMN
+ SUMP 1e-15
Cw3 VDD VSS 9f
xc1 SUMP BSP cap_cmim w=9.08u l=9.08u
.ends
"""


def test_known_totals():
    totals = summing_wiring(NETLIST)
    assert totals["SUMP"] == pytest.approx(3.5)
    assert totals["SUMN"] == pytest.approx(5.0)


def test_sides_swapped():
    swapped = NETLIST.replace("SUMP", "TEMP").replace("SUMN", "SUMP").replace("TEMP", "SUMN")
    totals = summing_wiring(swapped)
    assert totals["SUMP"] == pytest.approx(5.0)
    assert totals["SUMN"] == pytest.approx(3.5)


def test_missing_cell_fails():
    with pytest.raises(WiringError):
        summing_wiring(NETLIST.replace("sacora_mdac1", "sacora_mdac2"))


def test_garbled_value_fails():
    with pytest.raises(WiringError):
        summing_wiring(NETLIST.replace("2.5e-15", "2.5x-15"))


def test_schematic_without_wiring_fails():
    with pytest.raises(WiringError):
        summing_wiring(".subckt sacora_mdac1 SUMP SUMN\nxc1 SUMP BSP cap_cmim w=9u l=9u\n.ends\n")
