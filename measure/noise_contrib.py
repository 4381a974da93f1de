# ======================================================================
# noise_contrib.py: DSB noise figure broken down by block
# ======================================================================
#
# Each device's output noise is referred to the source as in
# measure.noise: the static runs through their own gain, the IF chain
# through the static transconductance, less what the chain already shows
# at the mixer output. Shares are of the added noise (F - 1) of the worse
# LO state, and a block's dB is the NF that would be lost without it.
# The static terms are referred through the commutation gain that the
# deck measures, as in measure.noise.

import argparse
import math
import os
import pathlib
import re
import sys

from . import noise, runlog
from .noise import BOLTZMANN, SOURCE_OHMS, T0

RUNS = {
    "static_high": 2.44e9,
    "static_low":  2.44e9,
    "chain_if":    140e6,
    "chain_mix":   140e6,
    "chain_rf":    2.44e9,
}

# First match wins; paths are the instance paths below each bench copy.
# The extracted core's devices are renumbered, so they fall to core as a
# whole; the schematic (signoff sim --schematic) splits CG, CS and quad.
BLOCKS = (
    ("cg",        r"xcore\.xmcg\b"),
    ("cs",        r"xcore\.(xmcs|xrg|xcc)\b"),
    ("quad",      r"xcore\.xmq\d\b"),
    ("core",      r"xcore\."),
    ("l_in",      r"^x[ab]\.(rin|lin)$"),
    ("bleeders",  r"xload\w*\.(xmba|xmbb|xrdega|xrdegb)\b"),
    ("r_mix",     r"xload\w*\.(xrlp|xrln)\b"),
    ("vga",       r"xvga\w*\."),
    ("bias",      r"xbias\w*\."),
    ("lo_buffer", r"xlo\."),
    ("if_load",   r"^rload_\w+$"),
)


# ----------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------

def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise runlog.MeasureError(f"no raw file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise runlog.MeasureError(f"{path.name} is not an ASCII raw file") from error
    if points != 1:
        raise runlog.MeasureError(f"{path.name} holds {points} points, not 1")
    names = [line.split()[1] for line in lines[start:stop] if line.strip()]
    words = " ".join(lines[stop + 1:]).split()
    if len(names) != count or len(words) != count + 1 or words[0] != "0":
        raise runlog.MeasureError(f"{path.name} has {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise runlog.MeasureError(f"{path.name} has an unreadable value") from error
    return dict(zip(names, values))


def device_noise(values):
    """Output noise density of each device, keyed by instance path.

    A device's generators (id, 1overf, rd, ... or _thermal, _1overf) are
    left out, because ngspice also writes their sum under the device.
    """
    found = {}
    for name, value in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        parent = name[:max(name.rfind("."), name.rfind("_"))]
        if parent in values:
            continue
        # flattened names carry a type letter (m.xa..., r.xa...), and a
        # kit device is a subcircuit whose model or x0 body holds the noise
        path = re.sub(r"^[a-z]\.", "", name[len("onoise") + 1:])
        path = re.sub(r"\.(m?sky130_\w+|x0\.\w+)$", "", path)
        if not path:
            raise runlog.MeasureError(f"unexpected noise vector {name}")
        found[path] = math.hypot(found.get(path, 0.0), value)
    total = math.sqrt(sum(value ** 2 for value in found.values()))
    if not math.isclose(total, values["onoise_spectrum"], rel_tol=1e-3):
        raise runlog.MeasureError(f"device noise sums to {total:.4g}, not {values['onoise_spectrum']:.4g}")
    return found


def block_of(path):
    for block, pattern in BLOCKS:
        if re.search(pattern, path):
            return block
    return "other"


# ----------------------------------------------------------------------
# Referral to the source
# ----------------------------------------------------------------------

def gain(values):
    if values["inoise_spectrum"] <= 0 or values["onoise_spectrum"] <= 0:
        raise runlog.MeasureError("a run has no noise")
    return values["onoise_spectrum"] / values["inoise_spectrum"]


def contributions(static_runs, chain_if, chain_mix, chain_rf, commutation):
    """Per state, each block's part of F_DSB - 1; inputs are raw-file values."""
    weight = noise.dsb_weight(commutation)
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS
    mix_ohms = gain(chain_rf)
    chain = {}
    for values, sign in ((chain_if, 1), (chain_mix, -1)):
        through = gain(values)
        for path, density in device_noise(values).items():
            chain[path] = chain.get(path, 0.0) + sign * (density / through) ** 2
    states = []
    for values in static_runs:
        through = gain(values)
        transconductance = through / mix_ohms
        parts = {}
        for path, density in device_noise(values).items():
            block = block_of(path)
            parts[block] = parts.get(block, 0.0) + (density / through) ** 2 / source / weight
        for path, current in chain.items():
            block = block_of(path)
            parts[block] = parts.get(block, 0.0) + current / (source * transconductance ** 2) / weight
        states.append(parts)
    return states


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.noise_contrib")
    parser.add_argument("--dir", help="folder of the raw files, default $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise runlog.MeasureError("SIGNOFF_DIR is not set and no folder was given")
        runs = {}
        for run, frequency in RUNS.items():
            values = read_raw(pathlib.Path(folder) / f"{run}.raw")
            if abs(values.get("frequency", 0) / frequency - 1) > 1e-3:
                raise runlog.MeasureError(f"{run}.raw is not at {frequency:.4g} Hz")
            runs[run] = values
        commutation = noise.measured_commutation(runlog.read(pathlib.Path(folder) / "run.log"),
                                                 pathlib.Path(folder) / "noise_quad.dat")
        states = contributions([runs["static_high"], runs["static_low"]],
                               runs["chain_if"], runs["chain_mix"], runs["chain_rf"],
                               noise.referral_gain(commutation))
    except (runlog.MeasureError, KeyError) as error:
        print(f"measure.noise_contrib: {error}", file=sys.stderr)
        return 1

    parts = max(states, key=lambda state: sum(state.values()))
    added = sum(parts.values())
    factor = 1 + added
    for block in [name for name, _ in BLOCKS] + ["other"]:
        share = parts.get(block, 0.0)
        runlog.emit(f"{block}_pct", 100 * share / added)
        runlog.emit(f"{block}_db", 10 * math.log10(factor / (factor - share)))
    runlog.emit("commutation", commutation)
    runlog.emit("nf_dsb_db", 10 * math.log10(factor))
    return 0


if __name__ == "__main__":
    sys.exit(main())
