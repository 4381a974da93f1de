# ======================================================================
# noise.py: DSB noise figure estimate from static-LO .noise runs
# ======================================================================
#
# The deck runs five single-frequency .noise analyses, in this order:
#   1, 2  source to the mixer output at 2.44 GHz, quad held in each state
#   3     IF chain alone to the IF output at 140 MHz, input a current at the mixer output
#   4     the same chain to the mixer output at 140 MHz
#   5     the same chain to the mixer output at 2.44 GHz
# The source resistor is noiseless, so inoise holds every other source.

import argparse
import math
import sys

from . import runlog

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0
# each sideband carries (2/pi)^2 of the static source power
DSB_WEIGHT = 8 / math.pi ** 2


def noise_tables(text):
    """(frequency, inoise, onoise) of every printed noise table, in run order."""
    tables, header = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "Index":
            header = [word.lower() for word in words[1:]]
            continue
        if header is None or not words or not words[0].isdigit():
            continue
        if header[:1] != ["frequency"] or "inoise_spectrum" not in header or "onoise_spectrum" not in header:
            raise runlog.MeasureError(f"not a noise table: {' '.join(header)}")
        if len(words) != len(header) + 1:
            raise runlog.MeasureError(f"noise row with {len(words) - 1} values under {len(header)} columns")
        try:
            values = dict(zip(header, map(float, words[1:])))
        except ValueError as error:
            raise runlog.MeasureError(f"unreadable noise row: {line.strip()}") from error
        tables.append((values["frequency"], values["inoise_spectrum"], values["onoise_spectrum"]))
        header = None
    return tables


def nf_dsb(static_runs, chain_if, chain_mix, chain_rf):
    """DSB noise factor for each held state; inputs are (frequency, inoise, onoise)."""
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS
    if_current = chain_if[1] ** 2 - chain_mix[1] ** 2
    if if_current < 0:
        raise runlog.MeasureError("the IF chain is quieter at its output than at its input")
    mix_ohms = chain_rf[2] / chain_rf[1]
    factors = []
    for _, inoise, onoise in static_runs:
        if inoise <= 0 or onoise <= 0:
            raise runlog.MeasureError("a static run has no noise")
        transconductance = onoise / inoise / mix_ohms
        static = 1 + inoise ** 2 / source + if_current / (source * transconductance ** 2)
        factors.append(1 + (static - 1) / DSB_WEIGHT)
    return factors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.noise")
    parser.add_argument("--log")
    options = parser.parse_args(argv)
    try:
        tables = noise_tables(runlog.read(options.log))
        if len(tables) != 5:
            raise runlog.MeasureError(f"{len(tables)} noise tables, not 5")
        expected = [2.44e9, 2.44e9, 140e6, 140e6, 2.44e9]
        if any(abs(found[0] / wanted - 1) > 1e-3 for found, wanted in zip(tables, expected)):
            raise runlog.MeasureError("noise tables are not at 2.44 GHz, 2.44 GHz, 140 MHz, 140 MHz, 2.44 GHz")
        factors = nf_dsb(tables[:2], *tables[2:])
    except runlog.MeasureError as error:
        print(f"measure.noise: {error}", file=sys.stderr)
        return 1
    for state, factor in zip(("high", "low"), factors):
        runlog.emit(f"nf_{state}_db", 10 * math.log10(factor))
    runlog.emit("nf_dsb_db", 10 * math.log10(max(factors)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
