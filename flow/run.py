# ======================================================================
# run.py: sequencer through the ORFS flow, slack and violations
# ======================================================================

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = pathlib.Path("sky130hd") / "sequencer" / "base"
CORNERS = ("slow", "fast")

# Worst slack of each corner, in seconds, from the routed block and its
# extracted parasitics.
CORNER_TCL = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts "corner_slack $corner [sta::worst_slack_scene $scene max] [sta::worst_slack_scene $scene min]"
}
"""


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def metrics(path, keys):
    """The named metrics of a flow stage's JSON, as floats."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    found = {}
    for key in keys:
        value = data.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FlowError(f"{path} has no number for {key}")
        found[key] = float(value)
    return found


def listed_count(path, pattern, what):
    """Entries of a report that lists only violations, one line each."""
    text = read_text(path)
    count = len(re.findall(pattern, text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError(f"{path} lists no {what} in a form that can be read")
    return count


def drc_count(path):
    """Violations listed in the detailed router's DRC report."""
    return listed_count(path, r"^violation type:", "violation")


def antenna_count(path):
    """Nets listed in the antenna checker's report, which holds only violators."""
    return listed_count(path, r"^\s*Net:", "net")


def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack in ns for each corner, from the corner_slack lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("corner_slack "):
            continue
        fields = line.split()
        try:
            corner, setup, hold = fields[1], float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise FlowError(f"unreadable slack line: {line}") from None
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise FlowError(f"corner {corner} has no constrained path: {line}")
        found[corner] = (setup * 1e9, hold * 1e9)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return found


def figures(work, corner_text):
    """Every printed figure of a finished run folder."""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    final = metrics(logs / "6_report.json", [
        "finish__timing__setup__ws", "finish__timing__hold__ws",
        "finish__design__instance__count", "finish__design__instance__area",
        "finish__design__die__area"])
    slacks = corner_slacks(corner_text)

    # the flow's own worst slack and the per-corner timing must agree
    for index, key in enumerate(["finish__timing__setup__ws", "finish__timing__hold__ws"]):
        worst = min(slack[index] for slack in slacks.values())
        if abs(worst - final[key]) > 0.005:
            raise FlowError(f"{key} is {final[key]:.3f} ns but the corners give {worst:.3f} ns")

    drc = drc_count(reports / "5_route_drc.rpt")
    antennas = antenna_count(reports / "drt_antennas.log")
    result = {
        "setup_slack_ns": final["finish__timing__setup__ws"],
        "hold_slack_ns":  final["finish__timing__hold__ws"],
        "violations":     drc + antennas,
        "drc_violations": drc,
        "antenna_violations": antennas,
        "cells":          final["finish__design__instance__count"],
        "cell_area_um2":  final["finish__design__instance__area"],
        "die_area_um2":   final["finish__design__die__area"],
    }
    for corner, (setup, hold) in slacks.items():
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

def make(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")

    # Yosys's abc hangs with a long TMPDIR or a dumb terminal.
    env = dict(os.environ, TMPDIR="/tmp")
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               "NUM_CORES=2", *targets]
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    with open(work / "flow.log", "a") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError(f"make {' '.join(targets) or 'finish'} exited with {result.returncode}, see {work / 'flow.log'}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow.run")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow")
    parser.add_argument("--reuse", action="store_true", help="read a finished run folder again")
    options = parser.parse_args(argv)
    work = options.work.resolve()
    try:
        start = time.monotonic()
        if not options.reuse:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            make(work)
        script = work / "corner_slack.tcl"
        script.write_text(CORNER_TCL)
        corner_text = make(work, "run", f"RUN_SCRIPT={script}")
        result = figures(work, corner_text)
    except FlowError as error:
        print(f"flow.run: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"flow.run: {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
