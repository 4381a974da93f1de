# ======================================================================
# twotone.py: two-tone IIP3 and product slope at two levels
# ======================================================================

import argparse
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from . import runlog

TONES_HZ = (140e6, 150e6)
PRODUCTS_HZ = (130e6, 160e6)
# Only products of order 11 and above fall on these bins, so at the
# levels of the bench they hold the numerical floor, and any leak of a
# bias still settling across the window, next to the products.
QUIET_HZ = (80e6, 90e6, 200e6, 210e6)
WINDOW = (80e-9, 180e-9)
FLOOR_MARGIN_DB = 10.0
GRID_S = 1e-12


# ----------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------

def spectrum(time, signal, frequencies, start, stop):
    """Peak amplitudes of the given tones by a DFT over [start, stop], which must hold whole periods of each."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if len(time) != len(signal) or len(time) < 16:
        raise runlog.MeasureError("the waveform is too short")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise runlog.MeasureError("the waveform has a non-finite value or times that do not rise")
    if stop <= start or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise runlog.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    span = stop - start
    for frequency in frequencies:
        periods = frequency * span
        if abs(periods - round(periods)) > 1e-6:
            raise runlog.MeasureError(f"{frequency:.4g} Hz does not fit whole periods in {span:.4g} s")

    # the time points are uneven, so the run is resampled on an even grid of whole periods
    count = int(round(span / GRID_S))
    grid = start + span * np.arange(count) / count
    values = CubicSpline(time, signal)(grid)
    amplitudes = []
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (grid - start)
        amplitudes.append(2 / count * abs(np.sum(values * np.exp(-1j * phase))))
    return np.array(amplitudes)


def read_level(time, signal, start=WINDOW[0], stop=WINDOW[1]):
    """Output tones, third-order products and the numerical floor of one copy."""
    tones = spectrum(time, signal, TONES_HZ, start, stop)
    products = spectrum(time, signal, PRODUCTS_HZ, start, stop)
    floor = float(np.max(spectrum(time, signal, QUIET_HZ, start, stop)))
    if np.any(tones <= 0):
        raise runlog.MeasureError("an IF tone is zero")
    return tones, products, floor


# ----------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------

def intercept(levels):
    """IIP3 at each level and the product slope between the two.

    levels holds (input dBm per tone, tones, products, floor) for each of
    two levels, in any order. Returns the IIP3 at each level in rising
    input order and the slope of each product against the tones.
    """
    if len(levels) != 2:
        raise runlog.MeasureError(f"{len(levels)} tone levels, not 2")
    levels = sorted(levels, key=lambda level: level[0])
    if levels[1][0] - levels[0][0] < 3:
        raise runlog.MeasureError("the two tone levels are less than 3 dB apart")

    iip3 = []
    for input_dbm, tones, products, floor in levels:
        tones, products = np.asarray(tones, float), np.asarray(products, float)
        if len(tones) != 2 or len(products) != 2:
            raise runlog.MeasureError("each level needs two tones and two products")
        if np.any(products <= 0) or np.min(products) < floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise runlog.MeasureError(
                f"at {input_dbm:g} dBm a third-order product ({np.min(products):.3g} V) is within "
                f"{FLOOR_MARGIN_DB:g} dB of the numerical floor ({floor:.3g} V)")
        ratio_db = np.mean(20 * np.log10(tones)) - np.mean(20 * np.log10(products))
        if ratio_db < 20:
            raise runlog.MeasureError(f"at {input_dbm:g} dBm the products are only {ratio_db:.1f} dB below the tones")
        iip3.append(input_dbm + ratio_db / 2)

    (_, tones_low, products_low, _), (_, tones_high, products_high, _) = levels
    rise_db = np.mean(20 * np.log10(np.asarray(tones_high) / np.asarray(tones_low)))
    if rise_db <= 0:
        raise runlog.MeasureError("the IF tones do not rise with the input")
    slopes = 20 * np.log10(np.asarray(products_high) / np.asarray(products_low)) / rise_db
    return [level[0] for level in levels], iip3, slopes


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.twotone")
    parser.add_argument("--log")
    options = parser.parse_args(argv)
    try:
        text = runlog.read(options.log)
        found = runlog.measures(text)
        levels = []
        for name in ("low", "high"):
            if f"pin_{name}" not in found:
                raise runlog.MeasureError(f"no pin_{name} in the log")
        time, out_low, out_high = runlog.table(text, ["time", "v(out_low)", "v(out_high)"], analysis="Transient Analysis")
        for name, signal in (("low", out_low), ("high", out_high)):
            levels.append((found[f"pin_{name}"], *read_level(time, signal)))
        inputs, iip3, slopes = intercept(levels)
    except runlog.MeasureError as error:
        print(f"measure.twotone: {error}", file=sys.stderr)
        return 1

    for input_dbm, tones, products, floor in sorted(levels, key=lambda level: level[0]):
        print(f"twotone {input_dbm:g} dBm: tones {tones[0]:.4g} {tones[1]:.4g} V, products "
              f"{products[0]:.4g} {products[1]:.4g} V, floor {floor:.3g} V")
    for index, (input_dbm, value) in enumerate(zip(inputs, iip3), 1):
        runlog.emit(f"iip3_dbm_{index}", value)
        runlog.emit(f"tone_dbm_{index}", input_dbm)
    runlog.emit("im3_slope_130", slopes[0])
    runlog.emit("im3_slope_160", slopes[1])
    runlog.emit("im3_slope", float(np.mean(slopes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
