"""Wiring capacitance on the two summing nodes of the drawn stage-1 MDAC, read from its extraction."""

import os
import sys
from pathlib import Path

from .units import spice_value

CELL = "sacora_mdac1"
NODES = ("SUMP", "SUMN")


class WiringError(RuntimeError):
    pass


def value_of(text):
    try:
        return spice_value(text)
    except ValueError:
        raise WiringError(f"unreadable capacitance '{text}'") from None


def subcircuit_lines(text, cell):
    """Element lines of one subcircuit, with continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not found:
        raise WiringError(f"no subcircuit {cell}")
    return lines


def summing_wiring(text, cell=CELL):
    """Wiring capacitance in fF on each summing node: every plain capacitor with a terminal on it."""
    totals = {node: 0.0 for node in NODES}
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"unparsed capacitor line '{line}'")
        farads = value_of(words[3])
        for node in NODES:
            if node in (words[1].upper(), words[2].upper()):
                totals[node] += farads * 1e15
    if not all(totals.values()):
        missing = [node for node, total in totals.items() if not total]
        raise WiringError(f"no wiring capacitance on {', '.join(missing)}: not an extracted {cell}")
    return totals


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        print("wiring: SIGNOFF_NETLIST names no file", file=sys.stderr)
        return 2
    try:
        totals = summing_wiring(Path(netlist).read_text(errors="replace"))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"sump_wiring_ff = {totals['SUMP']:.3f}")
    print(f"sumn_wiring_ff = {totals['SUMN']:.3f}")
    print(f"summing_imbalance_ff = {abs(totals['SUMP'] - totals['SUMN']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
