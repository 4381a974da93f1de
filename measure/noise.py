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
# Ahead of them it runs the quad with the LO on (noise_quad.dat) and
# held (the 'quad' and 'load' lines), for the commutation gain at its
# own corner.

import argparse
import math
import os
import pathlib
import sys

from . import model_fit as fit
from . import runlog

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0
# ideal square-wave commutation
SQUARE_WAVE = 2 / math.pi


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


def dsb_weight(commutation):
    """Share of the static source power that the two sidebands bring to the IF."""
    if not 0 < commutation < 1:
        raise runlog.MeasureError(f"commutation gain {commutation} is outside 0 to 1")
    return 2 * commutation ** 2


def nf_dsb(static_runs, chain_if, chain_mix, chain_rf, commutation):
    """DSB noise factor for each held state; inputs are (frequency, inoise, onoise).

    Every added noise source folds to the IF with a total weight of one,
    while each sideband of the source comes through the commutation gain.
    """
    weight = dsb_weight(commutation)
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
        factors.append(1 + (static - 1) / weight)
    return factors


def switched_transfer(time, drive, mix):
    """IF volts at the mixer output per ampere of RF pushed through the running quad.

    Read over the last IF period, with the LO tones and the sum product
    fitted out beside the IF.
    """
    stop = time[-1]
    window = (stop - 1 / fit.IF_HZ, stop)
    drive_amplitude = abs(fit.tones(time, drive, [fit.RF_HZ], *window)[0])
    if drive_amplitude <= 0:
        raise runlog.MeasureError("the quad drive is zero")
    at_mix = [fit.IF_HZ, 2 * fit.IF_HZ, 3 * fit.IF_HZ, fit.LO_HZ, fit.RF_HZ, fit.RF_HZ + fit.LO_HZ, 2 * fit.LO_HZ]
    return abs(fit.tones(time, mix, at_mix, *window)[0]) / drive_amplitude


def commutation_gain(switched, held, load_if, load_rf):
    """IF current out of the running quad per RF current out of the held one.

    switched and held are mixer-output volts per ampere into the quad's
    sources, and the loads are those of the held quad's outputs.
    """
    if abs(load_if) <= 0 or abs(load_rf) <= 0:
        raise runlog.MeasureError("the mixer load is zero")
    if not (switched > 0 and abs(held) > 0):
        raise runlog.MeasureError("the quad passes no current")
    return (switched / abs(load_if)) / (abs(held) / abs(load_rf))


def referral_gain(measured):
    """Commutation gain that the referral uses: the measured one, at most 2/pi.

    A commutating quad cannot pass more than 2/pi of its current to the
    IF, so a larger reading comes from a quad whose halves carry very
    unequal currents (such as a transconductor wired to one node alone).
    It is bounded there, which can only raise the NF estimate.
    """
    if not measured > 0 or not math.isfinite(measured):
        raise runlog.MeasureError(f"commutation gain {measured} is not a positive number")
    return min(measured, SQUARE_WAVE)


def held_figures(text):
    """Held quad transfer at 2.44 GHz and its load at 140 MHz and 2.44 GHz."""
    held = fit.tagged(text, "quad", 1)[0]
    if len(held) != 2:
        raise runlog.MeasureError("the 'quad' line needs a complex transfer")
    load = {row[0]: complex(row[1], row[2]) for row in fit.tagged(text, "load", 2)}
    if sorted(load) != [fit.IF_HZ, fit.RF_HZ] or len(fit.tagged(text, "load")[0]) != 3:
        raise runlog.MeasureError("the 'load' lines are not at 140 MHz and 2.44 GHz")
    return complex(*held), load[fit.IF_HZ], load[fit.RF_HZ]


def measured_commutation(text, quad):
    """Commutation gain from the deck's held lines and its running-quad waveforms."""
    held, load_if, load_rf = held_figures(text)
    time, (drive, mix_p, mix_n) = fit.waveforms(quad, ["v(quad_drive)", "v(xa.mix_p)", "v(xa.mix_n)"])
    return commutation_gain(switched_transfer(time, drive, mix_p - mix_n), held, load_if, load_rf)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.noise")
    parser.add_argument("--log")
    parser.add_argument("--quad", help="waveforms of the running quad (default: noise_quad.dat beside the log)")
    options = parser.parse_args(argv)
    try:
        text = runlog.read(options.log)
        tables = noise_tables(text)
        if len(tables) != 5:
            raise runlog.MeasureError(f"{len(tables)} noise tables, not 5")
        expected = [2.44e9, 2.44e9, 140e6, 140e6, 2.44e9]
        if any(abs(found[0] / wanted - 1) > 1e-3 for found, wanted in zip(tables, expected)):
            raise runlog.MeasureError("noise tables are not at 2.44 GHz, 2.44 GHz, 140 MHz, 140 MHz, 2.44 GHz")
        quad = options.quad or (pathlib.Path(options.log).parent if options.log
                                else pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))) / "noise_quad.dat"
        commutation = measured_commutation(text, quad)
        factors = nf_dsb(tables[:2], *tables[2:], referral_gain(commutation))
    except runlog.MeasureError as error:
        print(f"measure.noise: {error}", file=sys.stderr)
        return 1
    runlog.emit("commutation", commutation)
    for state, factor in zip(("high", "low"), factors):
        runlog.emit(f"nf_{state}_db", 10 * math.log10(factor))
    runlog.emit("nf_dsb_db", 10 * math.log10(max(factors)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
