"""Self-checking bench and reset test of the calibration logic in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .blocks import child_cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl" / "sacora_cal.sv"
MODEL = (ROOT / "model" / "sacora_stage_model.sv", ROOT / "model" / "sacora_model.sv")
PARAMS = ROOT / "tests" / "cases" / "logic.params"
SEED = 1

CHECK = re.compile(r"^check (\S+) (pass|FAIL)(?: (.*))?$")
TOTAL = re.compile(r"^(checks|failures|samples|held_samples|bits|unknown_bits) = (\d+)$")
UNKNOWN = re.compile(r"^unknown (held|after) t=\S+ bit \d+$")
TRUTH = re.compile(r"^true_w1 \S+ true_w2 \S+$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")


class LogicError(RuntimeError):
    pass


# SIMULATION
def simulate(sources, folder, arguments=()):
    """Compile the sources with Icarus in folder and run them; returns what vvp printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "bench.vvp"
    image.unlink(missing_ok=True)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


# LOGIC BENCH
def read_checks(text):
    """Checks and failures of the logic bench; every line must be known and the totals must agree."""
    results, totals = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or TRUTH.match(line) or FINISH.match(line):
            continue
        found = CHECK.match(line)
        if found:
            if found[1] in results:
                raise LogicError(f"line {number}: check {found[1]} is reported twice")
            results[found[1]] = (found[2] == "pass", found[3] or "")
            continue
        found = TOTAL.match(line)
        if found and found[1] in ("checks", "failures") and found[1] not in totals:
            totals[found[1]] = int(found[2])
            continue
        raise LogicError(f"line {number}: cannot read {line!r}")
    for name in ("checks", "failures"):
        if name not in totals:
            raise LogicError(f"the bench printed no {name} total")
    failed = {name: detail for name, (passed, detail) in results.items() if not passed}
    if totals["checks"] != len(results) or totals["failures"] != len(failed):
        raise LogicError(f"the bench counts {totals['checks']} checks and {totals['failures']} failures, "
                         f"but reports {len(results)} and {len(failed)}")
    if not results:
        raise LogicError("the bench made no checks")
    return len(results), failed


def run_bench(folder, params=PARAMS, logic=LOGIC):
    sources = [logic, *MODEL, ROOT / "benches" / "sacora_logic_tb.sv"]
    text = simulate(sources, folder, [f"+params={Path(params).resolve()}", "+noise=0", f"+seed={SEED}"])
    return read_checks(text)


# RESET TEST
def read_reset(text):
    """Unknown output bits and the samples they were counted over."""
    totals, listed = {}, {"held": 0, "after": 0}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        found = UNKNOWN.match(line)
        if found:
            listed[found[1]] += 1
            continue
        found = TOTAL.match(line)
        if found and found[1] in ("samples", "held_samples", "bits", "unknown_bits") and found[1] not in totals:
            totals[found[1]] = int(found[2])
            continue
        raise LogicError(f"line {number}: cannot read {line!r}")
    for name in ("samples", "held_samples", "bits", "unknown_bits"):
        if name not in totals:
            raise LogicError(f"the reset test printed no {name} total")
    if not 0 < totals["held_samples"] < totals["samples"]:
        raise LogicError(f"{totals['held_samples']} of {totals['samples']} samples were taken in reset; "
                         "both phases must be sampled")
    if totals["bits"] == 0 or totals["bits"] % totals["samples"]:
        raise LogicError(f"{totals['bits']} bits do not divide into {totals['samples']} samples")
    if totals["unknown_bits"] != listed["held"] + listed["after"]:
        raise LogicError(f"the test counts {totals['unknown_bits']} unknown bits but lists "
                         f"{listed['held'] + listed['after']}")
    return totals, listed


def run_reset(folder, logic=LOGIC):
    return read_reset(simulate([logic, ROOT / "benches" / "sacora_reset_tb.sv"], folder))


# COMMAND BENCHES
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["bench"], ["reset"]):
        print("usage: python3 -m sacora.logic bench|reset", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / argv[0]
    before = child_cpu_seconds()
    try:
        if argv[0] == "bench":
            checks, failed = run_bench(folder)
        else:
            totals, listed = run_reset(folder)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    if argv[0] == "bench":
        for name, detail in failed.items():
            print(f"miss: {name} {detail}")
        print(f"checks = {checks}")
        print(f"failures = {len(failed)}")
    else:
        print(f"samples = {totals['samples']}")
        print(f"held_samples = {totals['held_samples']}")
        print(f"unknown_held = {listed['held']}")
        print(f"unknown_after = {listed['after']}")
        print(f"unknown_bits = {totals['unknown_bits']}")
    after = child_cpu_seconds()
    print(f"cpu_s = {after - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
