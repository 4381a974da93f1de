#!/usr/bin/env python3
# ======================================================================
# run_logic.py: sequencer testbench and reset test in Icarus
# ======================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

RTL = ["rtl/sequencer.sv"]
WAKE_BENCH = ["tb/sequencer_tb.sv", "tb/sequencer_check.sv", "tb/sequencer_model.sv"]
RESET_BENCH = ["tb/sequencer_reset_tb.sv"]
RESET_RUNS = (0, 1)
RESET_PHASES = 4

# The kit's functional cell models need FUNCTIONAL, and UNIT_DELAY is
# defined empty so that they compile as zero-delay logic.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

WAKE_LINES = {
    "case": re.compile(r"case (\w+) dut (\w+) checks (\d+) failures (\d+)"),
    "result": re.compile(r"result failures (\d+) checks (\d+) cases (\d+) duts (\d+)"),
    "mismatch": re.compile(r"mismatch dut \w+ case \w+ time \S+ ns .*"),
    "edges": re.compile(r"edge wakes dut \w+ counted \d+ missed \d+"),
    "end": re.compile(r"end"),
}
RESET_LINES = {
    "phase": re.compile(r"phase (\w+) samples (\d+) unknown (\d+)"),
    "result": re.compile(r"result unknown_outputs (\d+) samples (\d+) en_at_reset (\d)"),
    "unknown": re.compile(r"unknown phase \w+ time \S+ ns .*"),
    "end": re.compile(r"end"),
}


class LogError(Exception):
    """A simulation that did not finish, or a log that lacks or garbles a result."""


# ----------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------

def bench_lines(text, patterns):
    """Every 'logic:' line as (kind, match), in order; any other form is an error."""
    found = []
    for line in text.splitlines():
        if not line.startswith("logic:"):
            continue
        body = line[len("logic:"):].strip()
        for kind, pattern in patterns.items():
            match = pattern.fullmatch(body)
            if match:
                found.append((kind, match))
                break
        else:
            raise LogError(f"unreadable line: {line}")
    return found


def closing_result(found):
    results = [match for kind, match in found if kind == "result"]
    if len(results) != 1:
        raise LogError(f"{len(results)} result lines, expected 1")
    if not found or found[-1][0] != "end" or found[-2][0] != "result":
        raise LogError("the log does not end with its result and end lines")
    return results[0]


def parse_wake(text):
    """Failures, checks and per-case rows of the wake testbench."""
    found = bench_lines(text, WAKE_LINES)
    result = closing_result(found)
    failures, checks, cases, duts = (int(value) for value in result.groups())
    rows = [(match[1], match[2], int(match[3]), int(match[4])) for kind, match in found if kind == "case"]
    mismatches = sum(1 for kind, _ in found if kind == "mismatch")
    if cases == 0 or len(rows) != cases * duts:
        raise LogError(f"{len(rows)} case lines for {cases} cases of {duts} sequencers")
    if any(row[2] == 0 for row in rows):
        raise LogError("a case made no checks")
    if sum(row[3] for row in rows) != failures or sum(row[2] for row in rows) != checks:
        raise LogError("the case lines do not add up to the result")
    if mismatches > failures or (failures > 0 and mismatches == 0):
        raise LogError(f"{mismatches} mismatch lines for {failures} failures")
    return {"failures": failures, "checks": checks, "rows": rows}


def parse_reset(text, en_at_reset):
    """Unknown output samples of one reset run."""
    found = bench_lines(text, RESET_LINES)
    result = closing_result(found)
    unknown, samples, level = (int(value) for value in result.groups())
    phases = [(match[1], int(match[2]), int(match[3])) for kind, match in found if kind == "phase"]
    reports = sum(1 for kind, _ in found if kind == "unknown")
    if level != en_at_reset:
        raise LogError(f"the run reports en_at_reset {level}, expected {en_at_reset}")
    if len(phases) != RESET_PHASES or any(phase[1] == 0 for phase in phases):
        raise LogError(f"{len(phases)} phase lines, expected {RESET_PHASES}, each with samples")
    if sum(phase[1] for phase in phases) != samples or sum(phase[2] for phase in phases) != unknown:
        raise LogError("the phase lines do not add up to the result")
    if unknown > 0 and reports == 0:
        raise LogError(f"{unknown} unknown samples and no report of them")
    return {"unknown": unknown, "samples": samples, "phases": phases}


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

def kit_models():
    folder = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
              / "libs.ref/sky130_fd_sc_hd/verilog")
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise LogError(f"no kit cell models at {path}")
    return files


def run(command, log):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = pathlib.Path(log).read_text(errors="replace")
    if status != 0:
        raise LogError(f"{command[0]} exited with {status}, see {log}:\n{text[-2000:]}")
    return text


def compile_bench(top, sources, folder):
    libraries = []
    for path in kit_models():
        libraries += ["-l", str(path)]
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", *DEFINES, "-s", top, "-o", str(image), *sources, *RTL, *libraries],
        folder / f"{top}.compile.log")
    if not image.is_file():
        raise LogError(f"iverilog wrote no {image}")
    return image


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_logic")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    options = parser.parse_args(argv)
    folder = pathlib.Path(options.out or os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        image = compile_bench("sequencer_tb", WAKE_BENCH, folder)
        wake = parse_wake(run(["vvp", "-n", str(image)], folder / "wake.log"))

        image = compile_bench("sequencer_reset_tb", RESET_BENCH, folder)
        resets = {}
        for level in RESET_RUNS:
            text = run(["vvp", "-n", str(image), f"+en_at_reset={level}"], folder / f"reset_en{level}.log")
            resets[level] = parse_reset(text, level)
    except (LogError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # summary, one line a case
    cases = {}
    for name, dut, checks, failures in wake["rows"]:
        cases.setdefault(name, []).append(f"{dut} {checks}/{failures}")
    print("case, then each sequencer's checks/failures")
    for name, results in cases.items():
        print(f"  {name:22s} " + "  ".join(results))
    for level, reset in resets.items():
        for name, samples, unknown in reset["phases"]:
            print(f"reset en {level} {name:22s} {samples:6d} samples {unknown:4d} unknown")
    print(f"failures = {wake['failures']}")
    print(f"unknown_outputs = {sum(reset['unknown'] for reset in resets.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
