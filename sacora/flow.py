import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .blocks import child_cpu_seconds

CORNERS = ("slow", "fast")
STAGES = Path("ihp-sg13g2") / "sacora_cal" / "base"
OUTPUTS = ("logs", "objects", "reports", "results")
DERATE_FLAGS = {"-rise", "-fall", "-clock", "-data"}
DERATE_KINDS = {"-cell_delay": ("cell",), "-net_delay": ("net",), "-cell_check": ()}


class FlowError(RuntimeError):
    pass


# REPORTS
def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack at each corner, from the flow's slack-only report of every path group."""
    slack = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner" and len(words) == 3 and words[2] in ("max", "min"):
            section = (words[1], "setup" if words[2] == "max" else "hold")
            if section in slack:
                raise FlowError(f"line {number}: {words[1]} {words[2]} is reported twice")
            slack[section] = []
            continue
        if section is None or len(words) != 2:
            raise FlowError(f"line {number}: unread line '{line.strip()}'")
        try:
            value = float(words[1])
        except ValueError:
            raise FlowError(f"line {number}: no slack in '{line.strip()}'") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"line {number}: slack {words[1]}")
        slack[section].append(value)

    found = {}
    for corner in corners:
        found[corner] = {}
        for check in ("setup", "hold"):
            values = slack.get((corner, check))
            if not values:
                raise FlowError(f"no {check} slack at the {corner} corner")
            found[corner][check] = min(values)
    extra = {corner for corner, _ in slack} - set(corners)
    if extra:
        raise FlowError(f"unexpected corners {sorted(extra)}")
    return found


def derate_pct(text):
    """The smallest early and late derate on cell and net delays, in percent, from an SDC that write_sdc wrote."""
    factors = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides, kinds, values = [], ("cell", "net"), []
        for word in words[1:]:
            if word in ("-early", "-late"):
                sides.append(word[1:])
            elif word in DERATE_KINDS:
                kinds = DERATE_KINDS[word]
            elif word not in DERATE_FLAGS:
                try:
                    values.append(float(word))
                except ValueError:
                    raise FlowError(f"line {number}: unread derate '{line.strip()}'") from None
        if len(sides) != 1 or len(values) != 1:
            raise FlowError(f"line {number}: unread derate '{line.strip()}'")
        for kind in kinds:
            factors.setdefault((kind, sides[0]), []).append(values[0])

    margins = []
    for kind in ("cell", "net"):
        if (kind, "early") not in factors or (kind, "late") not in factors:
            raise FlowError(f"no early and late derate on {kind} delays")
        margins += [1.0 - factor for factor in factors[kind, "early"]]
        margins += [factor - 1.0 for factor in factors[kind, "late"]]
    return 100.0 * min(margins)


def corner_libraries(log):
    """The Liberty files that the flow read for each corner, from a stage's log."""
    libraries = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)$", log, re.MULTILINE):
        libraries.setdefault(corner, []).append(path)
    for corner in CORNERS:
        names = [Path(path).name for path in libraries.get(corner, [])]
        if not any(f"_{corner}_" in name for name in names):
            raise FlowError(f"the {corner} corner has no {corner} Liberty: {names}")
    return libraries


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is {value!r}")
    return value


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


# FLOW
def run_flow(root, folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # A results folder left from an earlier run would let make skip every stage.
    for name in OUTPUTS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Yosys's abc hangs where TMPDIR is long.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}"]
    with open(folder / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make exited with {status}:\n" + "\n".join(tail))


def flow_figures(folder):
    logs, reports = folder / "logs" / STAGES, folder / "reports" / STAGES
    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")
    corner_libraries((logs / "6_report.log").read_text())
    slack = corner_slack((reports / "6_corners.rpt").read_text())
    return {
        "route_violations": metric(route, "detailedroute__route__drc_errors"),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets"),
        "setup_slack_ns": min(slack[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner]["hold"] for corner in CORNERS),
        **{f"{check}_slack_{corner}_ns": slack[corner][check] for corner in CORNERS for check in ("setup", "hold")},
        "derate_pct": derate_pct((reports / "6_corners.sdc").read_text()),
        "cells": metric(finish, "finish__design__instance__count__stdcell"),
        "area_um2": metric(finish, "finish__design__instance__area__stdcell"),
    }


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    root, folder = Path.cwd(), Path(os.environ["SIGNOFF_DIR"]).resolve()
    before = child_cpu_seconds()
    try:
        run_flow(root, folder)
        figures = flow_figures(folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Slack is OpenSTA's on the finished layout with its own extraction; the cell area leaves out fill cells.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    after = child_cpu_seconds()
    print(f"cpu_s = {after - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
