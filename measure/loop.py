# ======================================================================
# loop.py: loop gain of the self-biased LO stage, Middlebrook
# ======================================================================
#
# Three copies of the buffer: r gives the feedback resistor from a 1 uA
# DC current, v takes a 1 A AC current across that resistor (the Norton
# form of a series test voltage, scaled by 1/Rf here), and i a 1 A AC
# current into the stage input.

import argparse
import sys

import numpy as np

from . import runlog

LO_HZ = 2.30e9
DC_AMPS = 1e-6


def loop_gain(rf_ohms, forward, stage_in, stage_out):
    """Loop gain from the voltage and current injections: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    if not rf_ohms > 0:
        raise runlog.MeasureError(f"feedback resistance {rf_ohms} is not positive")
    forward = forward / rf_ohms
    if np.any(forward == 0):
        raise runlog.MeasureError("the voltage injection left no signal")
    voltage_ratio = -(forward - 1) / forward
    back = (stage_in - stage_out) / rf_ohms
    current_ratio = back / (1 - back)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain that falls through 0 dB."""
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    falling = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falling) == 0:
        raise runlog.MeasureError("the loop gain never falls through 0 dB")
    index = falling[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 10 ** log_f, 180 + crossing_phase


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.loop")
    parser.add_argument("--log")
    options = parser.parse_args(argv)
    try:
        text = runlog.read(options.log)
        _, g1, a1 = runlog.table(text, ["v-sweep", "v(xr.g1_p)", "v(xr.a1_p)"], "DC transfer characteristic",
                                    min_rows=1)
        rf_ohms = float((g1[0] - a1[0]) / DC_AMPS)
        columns = runlog.table(text, ["frequency", "vr(xv.g1_p)", "vi(xv.g1_p)", "vr(xi.g1_p)", "vi(xi.g1_p)",
                                      "vr(xi.a1_p)", "vi(xi.a1_p)"], "AC Analysis")
        frequency = columns[0]
        forward, stage_in, stage_out = (columns[k] + 1j * columns[k + 1] for k in (1, 3, 5))
        loop = loop_gain(rf_ohms, forward, stage_in, stage_out)
        crossing, phase_margin = margin(frequency, loop)
        if not frequency[0] <= LO_HZ <= frequency[-1]:
            raise runlog.MeasureError("the sweep does not reach 2.30 GHz")
        stage_gain = np.interp(np.log10(LO_HZ), np.log10(frequency), np.abs(stage_out / stage_in))
    except runlog.MeasureError as error:
        print(f"measure.loop: {error}", file=sys.stderr)
        return 1
    runlog.emit("rf_kohm", rf_ohms / 1e3)
    runlog.emit("t0_db", 20 * np.log10(abs(loop[0])))
    runlog.emit("fc_hz", crossing)
    runlog.emit("pm_deg", phase_margin)
    runlog.emit("gain_2g3", stage_gain)
    return 0


if __name__ == "__main__":
    sys.exit(main())
