# ======================================================================
# iq.py: I/Q gain, phase, image rejection and LO pulses
# ======================================================================

import argparse
import cmath
import math
import sys

import numpy as np

from . import runlog

LO_HZ = 2.30e9
GATES = ("p0", "p90", "p180", "p270")
# Q leads I at the IF when the RF lies above the LO and Q lags at the LO
NOMINAL_DEG = 90.0
REJECTION_BOUND_DB = 200.0


# ----------------------------------------------------------------------
# Gain and phase
# ----------------------------------------------------------------------

def phasor(cos_integral, sin_integral, window):
    """Complex amplitude A e^(j phi) of A cos(w t + phi) from its correlations."""
    if not window > 0:
        raise runlog.MeasureError(f"correlation window {window} is not positive")
    value = 2 / window * complex(cos_integral, -sin_integral)
    if not abs(value) > 0 or not math.isfinite(abs(value)):
        raise runlog.MeasureError("a correlation gives no tone")
    return value


def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    folded = folded + 360.0 if folded <= 0 else folded
    return folded - 180.0


def image_rejection_db(imbalance_db, phase_error_deg):
    """Image rejection of an ideal 90 degree combiner after the two branches."""
    ratio = 10 ** (imbalance_db / 20)
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + ratio ** 2 + 2 * ratio * cosine
    image = 1 + ratio ** 2 - 2 * ratio * cosine
    # exact balance (or exact inversion) would print an infinity
    if image <= wanted * 1e-20:
        return REJECTION_BOUND_DB
    if wanted <= image * 1e-20:
        return -REJECTION_BOUND_DB
    return 10 * math.log10(wanted / image)


def branch_figures(values):
    """Gain of each branch, imbalance, signed phase error and image rejection."""
    needed = ["if_i_cos", "if_i_sin", "if_q_cos", "if_q_sin", "if_window", "rf_cos", "rf_sin", "rf_window"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise runlog.MeasureError(f"no {missing[0]} in the log")
    rf = phasor(values["rf_cos"], values["rf_sin"], values["rf_window"])
    in_phase = phasor(values["if_i_cos"], values["if_i_sin"], values["if_window"])
    quadrature = phasor(values["if_q_cos"], values["if_q_sin"], values["if_window"])
    gain_i = 20 * math.log10(abs(in_phase) / abs(rf))
    gain_q = 20 * math.log10(abs(quadrature) / abs(rf))
    phase_error = wrap_deg(math.degrees(cmath.phase(quadrature / in_phase)) - NOMINAL_DEG)
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_min_db": min(gain_i, gain_q),
        "imbalance_db": gain_q - gain_i,
        "phase_error_deg": phase_error,
        "image_rejection_db": image_rejection_db(gain_q - gain_i, phase_error),
    }


# ----------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------

def pulse_edges(time, gate, level):
    """(rise, fall) times of every whole pulse above level."""
    rises = runlog.crossings(time, gate, level, rising=True)
    falls = runlog.crossings(time, gate, level, rising=False)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pulses.append((rise, later[0]))
    return np.array(pulses).reshape(-1, 2)


def pulse_figures(time, gates, supply, period=1 / LO_HZ):
    """Width of each pulse as % of the period, and the signed overlap of neighbours.

    gates are the waveforms of p0, p90, p180 and p270. The overlap of two
    pulses that follow one another is the time from the later one's rise
    to the earlier one's fall at half the supply, so a gap reads negative.
    """
    if len(gates) != len(GATES):
        raise runlog.MeasureError(f"{len(gates)} gate waveforms, not {len(GATES)}")
    span = time[-1] - time[0]
    least = max(int(span / period) - 2, 1)
    edges = []
    for name, gate in zip(GATES, gates):
        found = pulse_edges(time, gate, supply / 2)
        if len(found) < least:
            raise runlog.MeasureError(f"{name} has {len(found)} pulses in {span * 1e9:.3g} ns")
        edges.append(found)
    figures, widths = {}, []
    for name, found in zip(GATES, edges):
        width = 100 * (found[:, 1] - found[:, 0]) / period
        figures[f"width_{name}_pct"] = float(np.mean(width))
        widths.extend(width)
    # neighbours in time, whichever gates they are, so a wiring slip still reads
    pulses = np.concatenate(edges)
    pulses = pulses[np.argsort(pulses[:, 0])]
    overlaps = pulses[:-1, 1] - pulses[1:, 0]
    if len(overlaps) < least:
        raise runlog.MeasureError(f"{len(overlaps) + 1} pulses in {span * 1e9:.3g} ns")
    figures.update({
        "width_min_pct": float(min(widths)),
        "width_max_pct": float(max(widths)),
        "overlap_min_ps": float(min(overlaps)) * 1e12,
        "overlap_max_ps": float(max(overlaps)) * 1e12,
    })
    return figures


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.iq")
    parser.add_argument("--log")
    parser.add_argument("--from-ns", type=float, default=75.0, help="start of the pulse window")
    parser.add_argument("--prefix", default="xdut.", help="instance path of the gates")
    options = parser.parse_args(argv)
    try:
        text = runlog.read(options.log)
        values = runlog.measures(text)
        figures = branch_figures(values)
        if "supply_v" not in values:
            raise runlog.MeasureError("no supply_v in the log")
        columns = ["time"] + [f"v({options.prefix}{gate})" for gate in GATES]
        time, *gates = runlog.table(text, columns, analysis="Transient Analysis")
        inside = time >= options.from_ns * 1e-9
        if inside.sum() < 64:
            raise runlog.MeasureError("too few printed points in the pulse window")
        figures.update(pulse_figures(time[inside], [gate[inside] for gate in gates], values["supply_v"]))
    except runlog.MeasureError as error:
        print(f"measure.iq: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        runlog.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
