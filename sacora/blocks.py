"""Block decks run from a command bench with the corner's models and cells."""

import os
import re
import resource
import subprocess
from pathlib import Path

# Lines of an ngspice log that void a run. A transient operating point means the real one failed.
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector"
                    r"|cannot open|failed to|transient op")
# Kit cells used above the leaf cells, which signoff adds to a deck bench but a command bench includes itself
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"(?i)^(\s*\.include\s+)(\S+)\s*$")


class BlockError(RuntimeError):
    pass


def deck_text(deck, header, netlist, vdd):
    """A runnable copy of a bench deck: the corner's header and cells first, its own includes made absolute.

    signoff does the same for a deck bench. The corner's supply is set again at the end, as signoff does,
    so that it overrides a .param vdd of the deck's own.
    """
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise BlockError(f"{deck} does not exist")
    lines = deck.read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck} is empty")
    out = [f"* {deck.stem}, run from a command bench", f".include {header}", f".include {netlist}",
           f".include {STANDARD_CELLS}"]
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        found = INCLUDE.match(line)
        if found and not Path(found[2]).is_absolute():
            line = f"{found[1]}{(deck.parent / found[2]).resolve()}"
        out.append(line)
    out += [f".param vdd={float(vdd)}", ".end"]
    return "\n".join(out) + "\n"


def printed_figures(text):
    """Every `name = number` line that a run printed; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def child_cpu_seconds():
    """User and system CPU seconds of every child process that has ended so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_deck(deck, folder, header, netlist, vdd):
    """Run a deck in its own folder; returns its printed figures and the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(deck, header, netlist, vdd))
    before = child_cpu_seconds()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = child_cpu_seconds()
    text = (folder / "run.log").read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {done.returncode}"
        if found and found[0].lower() == "transient op":
            reason = "the operating point failed and ngspice fell back to a transient operating point"
        raise BlockError(f"{Path(deck).name} failed in {folder}: {reason}")
    seconds = after - before
    return printed_figures(text), seconds
