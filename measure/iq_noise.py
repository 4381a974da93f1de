# ======================================================================
# iq_noise.py: per-branch DSB noise figure of algmix_iq
# ======================================================================

import argparse
import math
import os
import pathlib
import sys

from . import model_fit as fit
from . import noise, runlog

BRANCHES = ("i", "q")
STATES = 4
# 25% pulses: a branch passes the fundamental of +1, 0, -1, 0 against
# the half node current that it carries with two phases held
PULSE_COMMUTATION = 4 / math.pi * math.sin(math.pi / 4)
# each branch carries a node's noise current half the time, against a
# quarter of its power with two phases held
FRONT_WEIGHT = 2.0


def referral_gain(measured):
    """Branch commutation gain for the referral: the measured one, at most that of ideal 25% pulses.

    A larger reading comes from held switches that split the node
    current unequally, and bounding it can only raise the estimate.
    """
    if not measured > 0 or not math.isfinite(measured):
        raise runlog.MeasureError(f"commutation gain {measured} is not a positive number")
    return min(measured, PULSE_COMMUTATION)


def branch_factor(static, chain_if, chain_mix, chain_rf, commutation):
    """DSB noise factor of one branch in one held state; inputs are (inoise, onoise).

    The RF run holds the transconductor, the source's own and the load
    terms. The load's share comes out through the chain's current noise
    at the mixer output, and goes back with the IF chain's terms, which
    reach the IF without commutation.
    """
    source = 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHMS
    inoise, onoise = static
    if inoise <= 0 or onoise <= 0:
        raise runlog.MeasureError("a static run has no noise")
    if chain_rf[0] <= 0 or chain_mix[0] <= 0 or chain_if[0] <= 0:
        raise runlog.MeasureError("an IF chain run has no noise")
    mix_ohms = chain_rf[1] / chain_rf[0]
    transconductance = onoise / inoise / mix_ohms
    referred = source * transconductance ** 2
    load = chain_mix[0] ** 2 / referred
    front = inoise ** 2 / source - load
    if front < -1e-9 * load:
        raise runlog.MeasureError("the load alone is noisier than the whole RF run")
    front = max(front, 0.0)
    back = chain_if[0] ** 2 / referred
    gain = referral_gain(commutation)
    return 1 + (FRONT_WEIGHT * front + back) / (2 * gain ** 2)


def held_lines(text):
    """Held quad transfers {state: (i, q)} and loads {(branch, frequency): impedance}."""
    held = {}
    for row in fit.tagged(text, "quad", STATES):
        if len(row) != 5 or row[0] != int(row[0]):
            raise runlog.MeasureError("a 'quad' line needs a state and two complex transfers")
        held[int(row[0])] = (complex(row[1], row[2]), complex(row[3], row[4]))
    if sorted(held) != list(range(STATES)):
        raise runlog.MeasureError(f"'quad' lines for states {sorted(held)}")
    loads = {}
    for row in fit.tagged(text, "load", 4):
        if len(row) != 4:
            raise runlog.MeasureError("a 'load' line needs a branch, a frequency and a complex impedance")
        loads[(int(row[0]), row[1])] = complex(row[2], row[3])
    wanted = {(branch, frequency) for branch in range(2) for frequency in (fit.IF_HZ, fit.RF_HZ)}
    if set(loads) != wanted:
        raise runlog.MeasureError("the 'load' lines are not each branch at 140 MHz and 2.44 GHz")
    return held, loads


def noise_lines(text):
    """Static runs {(state, branch): (inoise, onoise)} and chain runs {(branch, frequency, at_if): ...}."""
    static = {}
    for row in fit.tagged(text, "static", 2 * STATES):
        if len(row) != 4:
            raise runlog.MeasureError("a 'static' line needs a state, a branch and two noise values")
        static[(int(row[0]), int(row[1]))] = (row[2], row[3])
    if len(static) != 2 * STATES:
        raise runlog.MeasureError("'static' lines repeat a state and branch")
    chain = {}
    for row in fit.tagged(text, "chain", 6):
        if len(row) != 5:
            raise runlog.MeasureError("a 'chain' line needs a branch, a frequency, an output and two noise values")
        chain[(int(row[0]), row[1], int(row[2]))] = (row[3], row[4])
    wanted = {(branch, frequency, at_if) for branch in range(2)
              for frequency, at_if in ((fit.IF_HZ, 1), (fit.IF_HZ, 0), (fit.RF_HZ, 0))}
    if set(chain) != wanted:
        raise runlog.MeasureError("the 'chain' lines are not each branch's IF, mixer and RF runs")
    return static, chain


def figures(text, quad):
    held, loads = held_lines(text)
    static, chain = noise_lines(text)
    columns = ["v(quad_drive)", "v(xa.mix_i_p)", "v(xa.mix_i_n)", "v(xa.mix_q_p)", "v(xa.mix_q_n)"]
    time, (drive, i_p, i_n, q_p, q_n) = fit.waveforms(quad, columns)
    switched = [noise.switched_transfer(time, drive, i_p - i_n), noise.switched_transfer(time, drive, q_p - q_n)]
    found = {}
    for branch, name in enumerate(BRANCHES):
        factors, gains = [], []
        for state in range(STATES):
            gain = noise.commutation_gain(switched[branch], held[state][branch],
                                          loads[(branch, fit.IF_HZ)], loads[(branch, fit.RF_HZ)])
            factor = branch_factor(static[(state, branch)], chain[(branch, fit.IF_HZ, 1)],
                                   chain[(branch, fit.IF_HZ, 0)], chain[(branch, fit.RF_HZ, 0)], gain)
            gains.append(gain)
            factors.append(factor)
            found[f"nf_{name}_state{state}_db"] = 10 * math.log10(factor)
        found[f"commutation_{name}"] = min(gains)
        found[f"nf_{name}_db"] = 10 * math.log10(max(factors))
    found["nf_dsb_db"] = max(found["nf_i_db"], found["nf_q_db"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.iq_noise")
    parser.add_argument("--log")
    parser.add_argument("--quad", help="waveforms of the running quads (default: iq_noise_quad.dat beside the log)")
    options = parser.parse_args(argv)
    try:
        text = runlog.read(options.log)
        quad = options.quad or (pathlib.Path(options.log).parent if options.log
                                else pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))) / "iq_noise_quad.dat"
        result = figures(text, quad)
    except runlog.MeasureError as error:
        print(f"measure.iq_noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        runlog.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
