# ======================================================================
# iq_noise.py: per-branch DSB noise figure of algmix_iq
# ======================================================================

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from . import model_fit as fit
from . import noise, noise_contrib, runlog

BRANCHES = ("i", "q")
STATES = 4
# 25% pulses: a branch passes the fundamental of +1, 0, -1, 0 against
# the half node current that it carries with two phases held
PULSE_COMMUTATION = 4 / math.pi * math.sin(math.pi / 4)
# each branch carries a node's noise current half the time, against a
# quarter of its power with two phases held
FRONT_WEIGHT = 2.0
# switches in the order of the held_gm lines: node_a then node_b, each
# in p0, p90, p180, p270, and the sign with which each feeds a branch
SWITCHES = ("a0", "a90", "a180", "a270", "b0", "b90", "b180", "b270")
BRANCH_SIGNS = {
    "i": (1, 0, -1, 0, -1, 0, 1, 0),
    "q": (0, 1, 0, -1, 0, -1, 0, 1),
}
QUAD_DEVICE = re.compile(r"^xa\.xcore\.xm[ab]\d+_\d+$")


# ----------------------------------------------------------------------
# Switch noise
# ----------------------------------------------------------------------
# A saturated switch's channel noise reaches the outputs only while
# another switch on its node conducts, which takes part of it: switch k
# puts c_k - sum(c_j g_j) / G of its noise current on a branch, with
# c the branch signs, g the gm of the switches on the node and G their
# sum. Two phases held on share each node all the time, while the
# running pulses share it only near their edges, so the held runs show
# the switches' noise at its fullest.

def switch_noise(gm, signs):
    """Branch noise power of the switches on one node, in units of 4 k T gamma; gm is (switch, time)."""
    gm = np.clip(np.asarray(gm, dtype=float), 0, None)
    signs = np.asarray(signs, dtype=float)[:, None] if np.ndim(gm) > 1 else np.asarray(signs, dtype=float)
    total = np.sum(gm, axis=0)
    if np.any(total <= 0):
        raise runlog.MeasureError("a node has no conducting switch")
    shared = np.sum(signs * gm, axis=0) / total
    return np.sum(gm * (signs - shared) ** 2, axis=0)


def branch_switch_noise(gm, signs):
    """Both nodes' switch noise on one branch; gm and signs run over the eight switches."""
    gm = np.asarray(gm, dtype=float)
    return switch_noise(gm[:4], signs[:4]) + switch_noise(gm[4:], signs[4:])


def switch_weight(time, running, held, signs):
    """Running switch noise over the held one, averaged over the run's time axis."""
    noise_running = branch_switch_noise(running, signs)
    held_noise = float(branch_switch_noise(np.asarray(held)[:, None], signs)[0])
    if not held_noise > 0:
        raise runlog.MeasureError("the held switches make no branch noise")
    mean = np.trapezoid(noise_running, time) / (time[-1] - time[0])
    return float(mean / held_noise)


def quad_share(values):
    """Share of a static run's output noise power that the quad switches make."""
    devices = noise_contrib.device_noise(values)
    quad = sum(value ** 2 for path, value in devices.items() if QUAD_DEVICE.match(path))
    if not any(QUAD_DEVICE.match(path) for path in devices):
        raise runlog.MeasureError("no quad switch among the noise contributions")
    return quad / values["onoise_spectrum"] ** 2


def referral_gain(measured):
    """Branch commutation gain for the referral: the measured one, at most that of ideal 25% pulses.

    A larger reading comes from held switches that split the node
    current unequally, and bounding it can only raise the estimate.
    """
    if not measured > 0 or not math.isfinite(measured):
        raise runlog.MeasureError(f"commutation gain {measured} is not a positive number")
    return min(measured, PULSE_COMMUTATION)


def branch_factor(static, chain_if, chain_mix, chain_rf, commutation, switch_share=0.0, switch_weight=1.0):
    """DSB noise factor of one branch in one held state; inputs are (inoise, onoise).

    The RF run holds the transconductor, the source's own, the switches'
    and the load terms. The load's share comes out through the chain's
    current noise at the mixer output, and goes back with the IF chain's
    terms, which reach the IF without commutation. The switches' share
    of the run is scaled by their running weight, which already compares
    the running branch with the held one.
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
    if not 0 <= switch_share < 1 or not switch_weight >= 0:
        raise runlog.MeasureError(f"switch share {switch_share} or weight {switch_weight} out of range")
    switches = switch_share * inoise ** 2 / source
    front = inoise ** 2 / source - switches - load
    if front < -1e-9 * (load + switches):
        raise runlog.MeasureError("the load and switches alone are noisier than the whole RF run")
    front = max(front, 0.0)
    back = chain_if[0] ** 2 / referred
    gain = referral_gain(commutation)
    return 1 + (FRONT_WEIGHT * front + switch_weight * switches + back) / (2 * gain ** 2)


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


def held_switches(text):
    """gm of the eight switches {state: tuple} with two phases held."""
    held = {}
    for row in fit.tagged(text, "held_gm", STATES):
        if len(row) != 1 + len(SWITCHES) or row[0] != int(row[0]):
            raise runlog.MeasureError("a 'held_gm' line needs a state and eight gm values")
        held[int(row[0])] = tuple(row[1:])
    if sorted(held) != list(range(STATES)):
        raise runlog.MeasureError(f"'held_gm' lines for states {sorted(held)}")
    return held


def running_switches(path, window):
    """Time and gm of the eight switches (two units each) over the last window of the run."""
    units = [f"@m.xa.xcore.xm{switch}_{unit}.msky130_fd_pr__nfet_01v8[gm]" for switch in SWITCHES for unit in (1, 2)]
    time, columns = fit.waveforms(path, units)
    inside = time >= time[-1] - window
    if inside.sum() < 64:
        raise runlog.MeasureError("too few gm points in the last IF period")
    gm = np.array([columns[2 * index] + columns[2 * index + 1] for index in range(len(SWITCHES))])
    return time[inside], gm[:, inside]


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


def figures(text, folder):
    held, loads = held_lines(text)
    static, chain = noise_lines(text)
    held_gm = held_switches(text)
    columns = ["v(quad_drive)", "v(xa.mix_i_p)", "v(xa.mix_i_n)", "v(xa.mix_q_p)", "v(xa.mix_q_n)"]
    time, (drive, i_p, i_n, q_p, q_n) = fit.waveforms(folder / "iq_noise_quad.dat", columns)
    switched = [noise.switched_transfer(time, drive, i_p - i_n), noise.switched_transfer(time, drive, q_p - q_n)]
    gm_time, gm = running_switches(folder / "iq_noise_gm.dat", 1 / fit.IF_HZ)
    found = {}
    for branch, name in enumerate(BRANCHES):
        factors, gains = [], []
        for state in range(STATES):
            gain = noise.commutation_gain(switched[branch], held[state][branch],
                                          loads[(branch, fit.IF_HZ)], loads[(branch, fit.RF_HZ)])
            share = quad_share(noise_contrib.read_raw(folder / f"iq_noise_static_{state}_{branch}.raw"))
            weight = switch_weight(gm_time, gm, held_gm[state], BRANCH_SIGNS[name])
            factor = branch_factor(static[(state, branch)], chain[(branch, fit.IF_HZ, 1)],
                                   chain[(branch, fit.IF_HZ, 0)], chain[(branch, fit.RF_HZ, 0)], gain,
                                   share, weight)
            gains.append(gain)
            factors.append(factor)
            found[f"nf_{name}_state{state}_db"] = 10 * math.log10(factor)
            found[f"switch_share_{name}_state{state}"] = share
            found[f"switch_weight_{name}_state{state}"] = weight
        found[f"commutation_{name}"] = min(gains)
        found[f"nf_{name}_db"] = 10 * math.log10(max(factors))
    found["nf_dsb_db"] = max(found["nf_i_db"], found["nf_q_db"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.iq_noise")
    parser.add_argument("--log")
    options = parser.parse_args(argv)
    try:
        text = runlog.read(options.log)
        folder = (pathlib.Path(options.log).parent if options.log
                  else pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
        result = figures(text, folder)
    except runlog.MeasureError as error:
        print(f"measure.iq_noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        runlog.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
